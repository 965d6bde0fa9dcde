lone device: off current of one transistor
* ---------------------------------------------------------------------------
* lone_device.sp: drain current of an off transistor at full drain bias
* ---------------------------------------------------------------------------

.include "${header}"
.temp ${temp}
.option gmin=1e-15

vd  drain 0 ${drain}
vg  gate  0 ${gate}
vs  source 0 ${source}
vb  bulk 0 ${bulk}
xm  drain gate source bulk ${model} w=${width} l=0.15

.control
op
let current = i(vd)
print current
.endc
.end
