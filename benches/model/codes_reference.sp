model reference: output on transistors at a few codes, half low, 5 mA
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

.control
foreach code 0 8 16 24 31
  alterparam code = $code
  alterparam iload = 5m
  reset
  op
  let vout_code = v(vout)
  echo "transistor_vout_code$code = $&vout_code"
end
.endc
.end
