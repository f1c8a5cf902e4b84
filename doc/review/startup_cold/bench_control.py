#!/usr/bin/env python3
# ==============================================================================
# bench_control.py  Start-up bench control block for the review decks
# ==============================================================================
# Bench control block as the plan describes it: DC op forced live with .nodeset,
# then supply ramps from 0 V in 1 us and 1 ms, core current read after settling.
# usage: bench.py settle_s ramp1 ramp2 ...
import sys
settle = sys.argv[1]
ramps = sys.argv[2:]
s = """
.param tr=1u v0=0
.nodeset v(n1a)=0.9 v(p1a)=2.2 v(n1b)=0.9 v(p1b)=2.2
.control
set wr_singlescale
alterparam v0=vf
reset
op
let idc = i(voa)
let itrue = i(vob)
let isudc = i(vsu)
set idcv = $&idc
set itruev = $&itrue
echo "DC forced: Icore(with start-up) = $&idc  Icore(start-up removed) = $&itrue  Istartup = $&isudc"
"""
for r in ramps:
    s += f"""
alterparam tr={float(r):g}
alterparam v0=0
reset
tran {(float(r)+float(settle))/2000:g} {float(r)+float(settle):g}
meas tran itr find i(voa) at={float(r)+float(settle):g}
meas tran ibare find i(vob) at={float(r)+float(settle):g}
meas tran isu find i(vsu) at={float(r)+float(settle):g}
meas tran ihalf find i(voa) at={float(r)+float(settle)/2:g}
meas tran ta when i(voa)=0.95*$idcv cross=1
meas tran tb when i(vob)=0.95*$itruev cross=1
let ratio = itr/$idcv
let errtrue = itr/$itruev
let rbare = ibare/$itruev
echo "ramp {r}: Icore(end) = $&itr  Icore(mid-settle) = $&ihalf  Istartup(end) = $&isu  ratio to forced op = $&ratio  ratio to start-up-free current = $&errtrue  bare-core copy (planted fault) ratio = $&rbare"
echo "ramp {r}: time to 95 percent, with start-up = $&ta  bare core = $&tb"
"""
s += ".endc\n"
print(s)
