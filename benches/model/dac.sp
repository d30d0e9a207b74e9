model dac: trim dac steps at the output, each bit, each sign and the half unit, calibration mode, lo held
.include ../include/lo_held.sp

* every operating point here fails its first Newton attempt and falls back to gmin stepping, so the
* attempt is skipped
.options noopiter

vdd vdd 0 {vdd}

* rf port terminated, source across the quad as the running lo presents it at dc
rrfp rfp 0 100
rrfn rfn 0 100
rsrc xdut.xopen.rfqp xdut.xopen.rfqn 200

vcal cal 0 {vdd}
vdone done 0 0
vsign sign 0 0
vm5 m5 0 0
vm4 m4 0 0
vm3 m3 0 0
vm2 m2 0 0
vm1 m1 0 0
vm0 m0 0 0
vstb strobe 0 0

* the supply level for the logic inputs
.csparam high={vdd}

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include ../include/load.sp

.control
set num_threads=1
foreach sign 0 1
  if $sign = 1
    alter vsign dc = $&high
  end
  op
  let level = 1e3 * (v(outp) - v(outn))
  echo "zero_{$sign}_mv = $&level"
  let vg = 1e3 * (v(xdut.xopen.vgp) + v(xdut.xopen.vgn)) / 2
  echo "vg_{$sign}_mv = $&vg"
  let cm = 1e3 * (v(outp) + v(outn)) / 2
  echo "out_cm_{$sign}_mv = $&cm"
  alter vdone dc = $&high
  op
  let level = 1e3 * (v(outp) - v(outn))
  echo "half_{$sign}_mv = $&level"
  alter vdone dc = 0
  foreach bit 0 1 2 3 4 5
    alter vm{$bit} dc = $&high
    op
    let level = 1e3 * (v(outp) - v(outn))
    echo "bit{$bit}_{$sign}_mv = $&level"
    alter vm{$bit} dc = 0
  end
end
.endc
.end
