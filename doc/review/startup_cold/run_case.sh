#!/bin/bash
# ==============================================================================
# run_case.sh  Write and run one review deck in runs/NAME
# ==============================================================================
# run_case.sh name mos res temp vdd startup settle [supply]
name=$1; mos=$2; res=$3; temp=$4; vdd=$5; su=$6; settle=$7
supply=${8:-"Vdd vdd 0 PWL(0 {v0} {tr} {vf})"}
shift 8 2>/dev/null
ramps=${RAMPS:-"1e-6 1e-3"}
cd "$(dirname "$0")"
python3 gen_deck.py $name $mos $res $temp $vdd "$supply" $su "$(python3 bench_control.py $settle $ramps)"
cd runs/$name
( time PDK=ihp-sg13g2 ngspice -b $name.cir > $name.log 2>&1 ) 2> time.txt
grep -E "^DC forced|^ramp|Error|error" $name.log; grep real time.txt
