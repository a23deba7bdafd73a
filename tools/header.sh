#!/bin/sh
# Print the model header of one corner for a block bench run by hand or by make.
# The corners are those of signoff/ldo.limits.toml.
set -eu
corner=${1:?corner}
case "$corner" in
  tt)      proc=tt; rc=typical; rcs=typical; temp=27;  vdd=1.8 ;;
  ss_cold) proc=ss; rc=high;    rcs=high;    temp=-40; vdd=1.71 ;;
  ff_hot)  proc=ff; rc=low;     rcs=low;     temp=125; vdd=1.98 ;;
  *) echo "header.sh: unknown corner $corner" >&2; exit 2 ;;
esac
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.tech/combined
case "$rc" in typical) resname=nom ;; *) resname=$rc ;; esac
cat <<HDR
* $corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $lib/continuous/parameters_fet_$proc.spice
.include $lib/continuous/parameters_res_$resname.spice
.include $lib/continuous/parameters_cap_$resname.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$proc.spice
.include $lib/rescap/res_${rcs}__cap_${rcs}.spice
.include $lib/rescap/res_${rcs}__cap_${rcs}__lin.spice
.temp $temp
.param vdd=$vdd
HDR
