* KRIQ transconductor headroom at the trim extremes
.include benches/analog_fixture.spice

vinp sp vcm dc 0
vinn sn vcm dc 0

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
save v(vq) v(vcm) v(xdut.vfreq) v(vdd)
foreach code 0 15
  alterparam code=$code
  reset
  tran 5n 16u
  meas tran vq_lock avg v(vq) from=14u to=16u
  meas tran vcm_v avg v(vcm) from=14u to=16u
  meas tran vfreq_v avg v(xdut.vfreq) from=14u to=16u
  let vsupply = @vdd[dc]
  let vq_ceiling_margin = vsupply - 0.1 - vq_lock
  let vsg3 = vsupply - vfreq_v
  let vsd3 = vsupply - vcm_v
  echo "vq_lock_v_code$code = $&vq_lock"
  echo "vcm_v_code$code = $&vcm_v"
  echo "m3_vsg_v_code$code = $&vsg3"
  echo "m3_vsd_v_code$code = $&vsd3"
  echo "vq_ceiling_margin_v_code$code = $&vq_ceiling_margin"
end
.endc
.end
