* ldo_core
