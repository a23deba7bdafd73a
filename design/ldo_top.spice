* regulator macro with its trim logic
* The loop closes here, with FB on INN. The logic is the d_cosim view of design/ldo_trim_logic.spice.
.subckt ldo_top VIN VSS VOUT EN IBIAS VREF VTARGET CLK RST_N START FORCE CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1
+ CODE_IN0 DONE CODE4 CODE3 CODE2 CODE1 CODE0
Xanalog VIN VSS VOUT EN IBIAS VREF VTARGET FB FB CMP_EN CMP_CLK CMP_OUT HALF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 ldo_analog
Xlogic VIN VSS CLK RST_N START FORCE CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CMP_OUT
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ HALF CMP_EN CMP_CLK DONE CODE4 CODE3 CODE2 CODE1 CODE0 ldo_trim_logic
.ends ldo_top
