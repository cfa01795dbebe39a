"""The CHIBIQ filter with its phases frozen, for small-signal benches"""

import re

from chibiq.sim import ROOT, SimError

# phase levels of each frozen state: p1 p1e p1k p1c p2 p2e p2k p2c
STATES = {
    "p1_integrate": (1, 1, 0, 1, 0, 0, 0, 1),
    "p1_correct": (1, 1, 1, 0, 0, 0, 0, 1),
    "p2_integrate": (0, 0, 0, 1, 1, 1, 0, 1),
    "p2_correct": (0, 0, 0, 1, 1, 1, 1, 0),
}
PHASES = ("p1", "p1e", "p1k", "p1c", "p2", "p2e", "p2k", "p2c")

# a boosted line's high level, VCM plus the boot capacitor's share of VDD
LINE_HIGH = "(vdd/2 + 0.85*vdd)"


def role(k, state):
    """What integrator k does in a state: integrate or correct in its own phase, else hold."""
    phase, part = state.split("_")
    return part if phase == f"p{k}" else "hold"


BENCH = """
* supply, common mode and input at rest
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100
rinp vcmsrc inp 1k
rinn vcmsrc inn 1k
vclr clr 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* phases frozen in one state
PHASE_SOURCES

* filter without its clock generator
xbias ib1 ib2 ib3 vcmi 0 vdd 0 bias_cgm
xvcmi vcmi vcmiq ib3 ib1 0 vdd 0 vcmi_ref
xint1 xa1 xb1 ya1 yb1 xoa1 xob1 cm1 cmo1 outp outn v1p v1n vcm vcmi vcmiq ib1 clr t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p1h p2eh p1kh p1ch p1ceh vdd 0 integ1_open
xint2 xa2 xb2 ya2 yb2 xoa2 xob2 cm2 cmo2 v1p v1n inp inn outp outn vcm vcmi vcmiq ib2 clr t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2h p1eh p2kh p2ch p2ceh vdd 0 integ2_open
cwv1p v1p 0 40f
cwv1n v1n 0 40f
cwop outp 0 40f
cwon outn 0 40f
cwvcmi vcmi 0 80f
cwvcmiq vcmiq 0 40f
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* injection at X (differential) and at the CMFB control, all zero at DC
.param va1=0 ia1=0 vc1=0 ic1=0 va2=0 ia2=0 vc2=0 ic2=0
vza1 xoa1 xa1 dc 0 ac {va1}
vzb1 xob1 xb1 dc 0 ac {-va1}
iza1 0 xoa1 dc 0 ac {ia1}
izb1 0 xob1 dc 0 ac {-ia1}
vzc1 cmo1 cm1 dc 0 ac {vc1}
izc1 0 cmo1 dc 0 ac {ic1}
vza2 xoa2 xa2 dc 0 ac {va2}
vzb2 xob2 xb2 dc 0 ac {-va2}
iza2 0 xoa2 dc 0 ac {ia2}
izb2 0 xob2 dc 0 ac {-ia2}
vzc2 cmo2 cm2 dc 0 ac {vc2}
izc2 0 cmo2 dc 0 ac {ic2}

* DC paths for the floating summing nodes and a common-mode servo, each through 1 Gohm
* They set the operating point and are open at the frequencies where the margins are read.
* The output feedback to X is shifted down to VCMI, the level the switches give X in the filter.
bfa1 fa1 0 v = v(v1n) - v(vcm) + v(vcmi)
bfb1 fb1 0 v = v(v1p) - v(vcm) + v(vcmi)
bfa2 fa2 0 v = v(outn) - v(vcm) + v(vcmi)
bfb2 fb2 0 v = v(outp) - v(vcm) + v(vcmi)
rfa1 fa1 xa1 1g noisy=0
rfb1 fb1 xb1 1g noisy=0
rya1 ya1 vcmi 1g noisy=0
ryb1 yb1 vcmi 1g noisy=0
rfa2 fa2 xa2 1g noisy=0
rfb2 fb2 xb2 1g noisy=0
rya2 ya2 vcmi 1g noisy=0
ryb2 yb2 vcmi 1g noisy=0
bsrv1 srv1 0 v = 0.6 + 5 * ((v(v1p) + v(v1n)) / 2 - v(vcm))
rsrv1 srv1 cm1 1g noisy=0
bsrv2 srv2 0 v = 0.6 + 5 * ((v(outp) + v(outn)) / 2 - v(vcm))
rsrv2 srv2 cm2 1g noisy=0

* start Newton near the working point; without it the operating point fell back to a transient
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xa1)={vdd/2} v(xb1)={vdd/2} v(xa2)={vdd/2} v(xb2)={vdd/2} v(xoa1)={vdd/2} v(xob1)={vdd/2}
.nodeset v(xoa2)={vdd/2} v(xob2)={vdd/2} v(ya1)={vdd/2} v(yb1)={vdd/2} v(ya2)={vdd/2} v(yb2)={vdd/2}
.nodeset v(cm1)=0.7 v(cm2)=0.7 v(cmo1)=0.7 v(cmo2)=0.7

CONTROL
.end
"""

def open_slice(text, name):
    """The slice with its OTA inputs and CMFB control taken out to ports."""
    replacements = [
        (rf"^\.subckt {name} ", f".subckt {name}_open xa xb ya yb xoa xob cmfb cmfbo "),
        (r"^xota xa xb (\S+) (\S+) cmfb vbref ", r"xota xoa xob \1 \2 cmfbo vbref "),
        (rf"^\.ends {name}\s*$", f".ends {name}_open"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise SimError(f"{name}: {count} lines match {pattern!r}, expected one")
    return text


def deck(state, header, netlist, control):
    """The filter frozen in one state, with the given .control block."""
    levels = dict(zip(PHASES, STATES[state]))
    sources = []
    for phase, level in levels.items():
        sources.append(f"v{phase} {phase} 0 {{{level}*vdd}}")
        sources.append(f"v{phase}b {phase}b 0 {{{1 - level}*vdd}}")
        sources.append(f"v{phase}h {phase}h 0 {{{level}*{LINE_HIGH}}}")
    for k in (1, 2):
        sources.append(f"vp{k}ceh p{k}ceh 0 {{{levels[f'p{k}c']}*{LINE_HIGH}}}")
    slices = "".join(open_slice((ROOT / "ip" / f"integ{k}.spice").read_text(), f"integ{k}") for k in (1, 2))
    body = BENCH.replace("PHASE_SOURCES", "\n".join(sources)).replace("CONTROL", control)
    return f"CHIBIQ frozen in state {state}\n.include {header}\n.include {netlist}\n{slices}{body}"
