gm/ID table of one sg13_hv device at one corner
* ============================================================================
* gmid.sp  gm/ID sweep deck for sg13_hv MOS
* ============================================================================
* gmid.py fills the @ fields and runs one copy per corner and device

.lib cornerMOShv.lib @process@
.temp @temp@
.param length = 1u

* device under test, drain held at half supply
XM1 d g s b @device@ w=10u l={length}
VD  d 0 @vds@
VG  g 0 0
VS  s 0 0
VB  b 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach len @lengths@
  alterparam length = $len
  reset
  save @n.xm1.n@device@[ids] @n.xm1.n@device@[gm] @n.xm1.n@device@[gds] @n.xm1.n@device@[vdss] @n.xm1.n@device@[cgg]
  dc VG 0 @vgmax@ 0.01
  let id  = abs(@n.xm1.n@device@[ids])
  let gm  = @n.xm1.n@device@[gm]
  let gds = @n.xm1.n@device@[gds]
  let vds = abs(@n.xm1.n@device@[vdss])
  let cgg = abs(@n.xm1.n@device@[cgg])
  wrdata @out@_$len id gm gds vds cgg
end
quit
.endc
.end
