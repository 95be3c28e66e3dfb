* Colrail current-limit loop gain by Tian's method, VOUT held in the limit (run by colrail.loop)

.include colrail_probe.spice

xdut vin 0 vout vref ibias en lp colrail_probe

* supply, reference and bias
Vin vin 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enabled, full range
Ren vin en 1k
Rlp lp 0 1k

* VOUT held through 1 ohm, at VSS for the short and at 1.215 V for the 5 % point, where the
* limit's 20 mA lifts it to about 1.235 V
Cout vout 0 100p
Rhold vout held 1
Vhold held 0 dc 0


* At each hold, the limit probe gets a voltage injection run and a current injection run.
* The operating points are Newton solutions seeded by colrail.loop.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach load 0 1.215
  alter vhold dc = $load
  * every node is kept at the operating point, whose listing seeds the next point's Newton
  * iteration, and the small-signal runs keep only what the post reads
  op
  print all > loop_{$load}_nodes.txt
  save vin vref vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot xdut.gate_lim xdut.isense v.xdut.vlimprobe#branch v.xdut.vprobe#branch vin#branch
  wrdata loop_{$load}_op.txt v(vin) v(vout) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot) i(v.xdut.vlimprobe) i(v.xdut.vprobe) i(vin) v(xdut.isense)

  alter @v.xdut.vlimprobe[acmag] = 1
  ac dec 40 10 1g
  wrdata loop_{$load}_lim_v.txt v(xdut.gate_lim) i(v.xdut.vlimprobe)
  alter @v.xdut.vlimprobe[acmag] = 0
  alter @i.xdut.ilimprobe[acmag] = 1
  ac dec 40 10 1g
  wrdata loop_{$load}_lim_i.txt v(xdut.gate_lim) i(v.xdut.vlimprobe)
  alter @i.xdut.ilimprobe[acmag] = 0
end
.endc

.end
