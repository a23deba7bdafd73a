* regulator analog macro
* FB and INN are separate ports so that a loop bench can break the loop at the amplifier input;
* design/ldo_top.spice joins them.
.subckt ldo_analog VIN VSS VOUT EN IBIAS VREF VTARGET FB INN CMP_EN CMP_CLK CMP_OUT HALF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31

* bias and reference soft start
Xbias VIN VSS EN IBIAS VREF VREF_SS NBIAS CMP_EN NBIAS_CMP NTEMP ldo_bias

* matched core: amplifier, filter, gate drive, pass, output capacitor
Xcore VIN VSS VOUT EN NBIAS VREF_SS INN NTEMP ldo_core

* feedback and trim
Xladder VOUT VSS VIN FB HALF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 ldo_ladder
Xcmp VIN VSS VTARGET VOUT CMP_CLK CMP_EN NBIAS_CMP CMP_OUT ldo_comparator

.ends ldo_analog
