#!/usr/bin/env python3
# ==============================================================================
# gen_deck.py  Beta-multiplier start-up deck for the cold start-up review
# ==============================================================================
# usage: gen_deck.py name mos res temp vdd supply startup [control]
import sys, os
name, mos, res, temp, vdd, supply, su = sys.argv[1:8]
extra = sys.argv[8] if len(sys.argv) > 8 else ""
d = os.path.join("runs", name)
os.makedirs(d, exist_ok=True)
os.system(f"cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit {d}/")

core = """
* beta-multiplier core, copy {c}
XM1{c} n1{c} n1{c} 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2{c} p1{c} n1{c} s{c} 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XR{c} s{c} 0 0 rppd w=1u l=40u b=0 m=1
XM3{c} n1{c} p1{c} vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM4{c} p1{c} p1{c} vdd vdd sg13_hv_pmos w=8u l=2u ng=1
* output mirror into an nmos diode, current read by Vo{c}
XM5{c} o{c} p1{c} vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vo{c} o{c} on{c} 0
XM6{c} on{c} on{c} 0 0 sg13_hv_nmos w=4u l=2u ng=1
"""
if os.environ.get("LEAKR"):
    core += "* pessimistic leakage that holds the dead state: n1 to ground\nRleak{c} n1{c} 0 " + os.environ["LEAKR"] + "\n"
# start-up circuits (only on copy a)
sus = {
 # static ratioed-inverter start-up, proper sizing
 "good": """
XMpu x vdd_su 0 vdd sg13_hv_pmos w=0.3u l=10u ng=1
Vsu_sup vdd vdd_su 0
XMsn x n1a 0 0 sg13_hv_nmos w=4u l=1u ng=1
Vsu p1a psu 0
XMsu psu x n1a 0 sg13_hv_nmos w=1u l=1u ng=1
""",
 # same topology, pull-up too strong / sense too weak: start-up never turns off
 "stayon": """
XMpu x 0 vdd vdd sg13_hv_pmos w=1u l=2u ng=1
XMsn x n1a 0 0 sg13_hv_nmos w=1u l=8u ng=1
Vsu p1a psu 0
XMsu psu x n1a 0 sg13_hv_nmos w=1u l=4u ng=1
""",
 # same as good, but sense device 8x weaker (w=0.5u l=2u): marginal turn-off
 "stayon2": """
XMpu x 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn x n1a 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
Vsu p1a psu 0
XMsu psu x n1a 0 sg13_hv_nmos w=1u l=1u ng=1
""",
 # as good but sense w=0.5u l=1.4u: off at ff cold, partly on at ss cold high supply
 "stayon3": """
XMpu x 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn x n1a 0 0 sg13_hv_nmos w=0.5u l=1.4u ng=1
Vsu p1a psu 0
XMsu psu x n1a 0 sg13_hv_nmos w=1u l=1u ng=1
""",
 # capacitive kick start-up: C from vdd to x, R from x to ground
 "kick": """
Ck vdd x 20p
Rk x 0 10Meg
Vsu p1a psu 0
XMsu psu x n1a 0 sg13_hv_nmos w=2u l=1u ng=1
""",
 "none": "\nVsu p1a psu 0\nRsu_open psu 0 1e15\nx_dummy_node x 0 1e15\n",
}
su_txt = sus[su].replace("vdd_su 0", "0")  # gate of pull-up pmos at ground
if su == "good":
    su_txt = sus["good"].replace("XMpu x vdd_su 0 vdd", "XMpu x 0 vdd vdd").replace("Vsu_sup vdd vdd_su 0\n", "")
if su == "none":
    su_txt = "\nVsu p1a psu 0\nRsu_open psu 0 1e15\nRx x 0 1e15\n"

deck = f"""* {name}: beta multiplier with '{su}' start-up, mos_{mos} res_{res}, {temp} C, {vdd} V, supply {supply}
.lib cornerMOShv.lib mos_{mos}
.lib cornerRES.lib res_{res}
.temp {temp}
.param vf={vdd}
{supply}
{core.format(c='a')}
{core.format(c='b')}
{su_txt}
{extra}
.end
"""
open(f"{d}/{name}.cir", "w").write(deck)
