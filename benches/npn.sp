npn13G2 forward current gain at a collector current of 10 uA

.param icollector=10u
.param vce=0.6
.param loop_gain=1e4

.csparam collector_current={icollector}

* hold each collector near VCE; the base follows the collector, so the device takes the whole source current
vref ref 0 {vce}

* place one emitter
xnx1 c1 b1 0 0 npn_nx1
inx1 0 c1 {icollector}
enx1 drive1 0 c1 ref {loop_gain}
vbase_nx1 drive1 b1 0

* place two emitters
xnx2 c2 b2 0 0 npn_nx2
inx2 0 c2 {icollector}
enx2 drive2 0 c2 ref {loop_gain}
vbase_nx2 drive2 b2 0

* place four emitters
xnx4 c4 b4 0 0 npn_nx4
inx4 0 c4 {icollector}
enx4 drive4 0 c4 ref {loop_gain}
vbase_nx4 drive4 b4 0

.control
op

* print the gain of each size, smallest first
let beta = collector_current/i(vbase_nx1)
print beta
let beta = collector_current/i(vbase_nx2)
print beta
let beta = collector_current/i(vbase_nx4)
print beta
.endc

.end
