* ldo_comparator
