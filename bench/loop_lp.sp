* Colrail loop gain, low-power range, by Tian's method (run by colrail.loop)

.include colrail_probe.spice

xdut vin 0 vout vref ibias en lp colrail_probe

* supply, reference and bias
Vin vin 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source vref 10k
Ibias vin ibias 1u
Rbias vin ibias 20Meg
Cbias ibias 0 1p

* enabled, low-power range
Ren vin en 1k
Rlp vin lp 1k

Cout vout 0 100p
Iload vout 0 dc 0


* At each load, each probe gets a voltage injection run and a current injection run.
* The operating points are Newton solutions from nodesets that colrail.loop takes from a
* settled transient start of this same circuit, so this control block has no optran.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach load 0 0.05m 0.1m 0.3m 1m
  alter iload dc = $load
  * every node is kept at the operating point, whose listing seeds the next point's Newton
  * iteration, and the small-signal runs keep only what the post reads
  op
  print all > loop_{$load}_nodes.txt
  save vin vref vout xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot xdut.gate_ota xdut.fb_div v.xdut.vprobe#branch v.xdut.vfbprobe#branch v.xdut.vffprobe#branch
  wrdata loop_{$load}_op.txt v(vin) v(vout) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot) i(v.xdut.vprobe) v(vref) v(xdut.fb_div) i(v.xdut.vffprobe) v(xdut.gate_ota)

  * pass gate
  alter @v.xdut.vprobe[acmag] = 1
  ac dec 40 10 1g
  wrdata loop_{$load}_gate_v.txt v(xdut.gate_ota) i(v.xdut.vprobe)
  alter @v.xdut.vprobe[acmag] = 0
  alter @i.xdut.iprobe[acmag] = 1
  ac dec 40 10 1g
  wrdata loop_{$load}_gate_i.txt v(xdut.gate_ota) i(v.xdut.vprobe)
  alter @i.xdut.iprobe[acmag] = 0

  * FB
  alter @v.xdut.vfbprobe[acmag] = 1
  ac dec 40 10 1g
  wrdata loop_{$load}_fb_v.txt v(xdut.fb_div) i(v.xdut.vfbprobe)
  alter @v.xdut.vfbprobe[acmag] = 0
  alter @i.xdut.ifbprobe[acmag] = 1
  ac dec 40 10 1g
  wrdata loop_{$load}_fb_i.txt v(xdut.fb_div) i(v.xdut.vfbprobe)
  alter @i.xdut.ifbprobe[acmag] = 0
end
.endc

.end
