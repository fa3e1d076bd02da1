scratch divider
.include ../cells/divider.spice
.include ../cells/zz_chan.spice
VBG vbg 0 1.2
XC vbg vref 0 chan
.control
op
let vr = v(vref)*1000
echo "vref_mv = $&vr"
echo "root is $ROOT"
.endc
.end
