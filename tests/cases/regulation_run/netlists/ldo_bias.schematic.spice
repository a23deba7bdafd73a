* ldo_bias
