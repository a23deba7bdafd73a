* ldo_ladder
