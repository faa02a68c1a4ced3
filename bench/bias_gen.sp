bias_gen bench: currents, enable and start-up
.include spice/bias_gen.sp

* supply ramp from zero, en raised afterwards
Vdd vdd 0 PWL(0 0 1u {vdd})
Ven_source en_drive 0 PWL(0 0 1.5u 0 1.5001u {vdd})
Ren en_drive en 50

Xdut en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd 0 bias_gen

* consumer diodes, W/L 2/1, through zero-volt ammeters
Vm_ring ib_ring load_ring 0
Xload_ring load_ring load_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ota ib_ota load_ota 0
Xload_ota load_ota load_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_cmp ib_cmp load_cmp 0
Xload_cmp load_cmp load_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_buf ib_buf load_buf 0
Xload_buf load_buf load_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_dump ib_dump load_dump 0
Xload_dump load_dump load_dump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_preset ib_preset load_preset 0
Xload_preset load_preset load_preset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap
.control
set num_threads=1
save v(en) i(Vdd) i(Vm_ring) i(Vm_ota) i(Vm_cmp) i(Vm_buf) i(Vm_dump) i(Vm_preset)
save @m.xdut.xstart_pull3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart_kick.msky130_fd_pr__nfet_01v8[id]
tran 28p 4u 0 28p

let failed = 0

* currents with en high
let ring = -1
let ota = -1
let cmp = -1
let buf = -1
let dump = -1
let preset = -1
let supply = -1
meas tran ring avg i(Vm_ring) from=3.8u to=4u
meas tran ota avg i(Vm_ota) from=3.8u to=4u
meas tran cmp avg i(Vm_cmp) from=3.8u to=4u
meas tran buf avg i(Vm_buf) from=3.8u to=4u
meas tran dump avg i(Vm_dump) from=3.8u to=4u
meas tran preset avg i(Vm_preset) from=3.8u to=4u
meas tran supply avg i(Vdd) from=3.8u to=4u
if ring = -1 | ota = -1 | cmp = -1 | buf = -1 | dump = -1 | preset = -1 | supply = -1
  let failed = 1
end

* currents with en low and the supply up
let ring_off = -1
let ota_off = -1
let cmp_off = -1
let buf_off = -1
let dump_off = -1
let preset_off = -1
meas tran ring_off avg i(Vm_ring) from=1.3u to=1.45u
meas tran ota_off avg i(Vm_ota) from=1.3u to=1.45u
meas tran cmp_off avg i(Vm_cmp) from=1.3u to=1.45u
meas tran buf_off avg i(Vm_buf) from=1.3u to=1.45u
meas tran dump_off avg i(Vm_dump) from=1.3u to=1.45u
meas tran preset_off avg i(Vm_preset) from=1.3u to=1.45u
if ring_off = -1 | ota_off = -1 | cmp_off = -1 | buf_off = -1 | dump_off = -1 | preset_off = -1
  let failed = 1
end

* start-up time, en at half supply until ib_ring stays within 10 %
* The output switch dumps its drain charge as a short spike when en rises, so we take the last sample outside the band, not the first crossing.
let en_time = -1
meas tran en_time when v(en)=0.9 rise=1
let outside = abs(i(Vm_ring) - ring) gt (0.1 * ring)
let settle_time = vecmax(time * outside)
if en_time = -1 | settle_time > 3.8u
  let failed = 1
end

* start-up leg once running
let pull = -1
let kick = -1
meas tran pull avg @m.xdut.xstart_pull3.msky130_fd_pr__pfet_01v8[id] from=3.8u to=4u
meas tran kick avg @m.xdut.xstart_kick.msky130_fd_pr__nfet_01v8[id] from=3.8u to=4u
if pull = -1 | kick = -1
  let failed = 1
end

if failed = 0
  let ib_ring_ua = ring * 1e6
  let ib_ota_ua = ota * 1e6
  let ib_cmp_ua = cmp * 1e6
  let ib_buf_ua = buf * 1e6
  let ib_dump_ua = dump * 1e6
  let ib_preset_ua = preset * 1e6
  let total_ua = -supply * 1e6
  let ib_ring_off_na = ring_off * 1e9
  let ib_ota_off_na = ota_off * 1e9
  let ib_cmp_off_na = cmp_off * 1e9
  let ib_buf_off_na = buf_off * 1e9
  let ib_dump_off_na = dump_off * 1e9
  let ib_preset_off_na = preset_off * 1e9
  let startup_us = (settle_time - en_time) * 1e6
  let startup_pull_ua = abs(pull) * 1e6
  let startup_kick_na = abs(kick) * 1e9
  echo "ib_ring_ua = $&ib_ring_ua"
  echo "ib_ota_ua = $&ib_ota_ua"
  echo "ib_cmp_ua = $&ib_cmp_ua"
  echo "ib_buf_ua = $&ib_buf_ua"
  echo "ib_dump_ua = $&ib_dump_ua"
  echo "ib_preset_ua = $&ib_preset_ua"
  echo "total_ua = $&total_ua"
  echo "ib_ring_off_na = $&ib_ring_off_na"
  echo "ib_ota_off_na = $&ib_ota_off_na"
  echo "ib_cmp_off_na = $&ib_cmp_off_na"
  echo "ib_buf_off_na = $&ib_buf_off_na"
  echo "ib_dump_off_na = $&ib_dump_off_na"
  echo "ib_preset_off_na = $&ib_preset_off_na"
  echo "startup_us = $&startup_us"
  echo "startup_pull_ua = $&startup_pull_ua"
  echo "startup_kick_na = $&startup_kick_na"
else
  echo "error: a bias_gen measure failed"
end
.endc
.end
