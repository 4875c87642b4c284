#!/usr/bin/env python3
# ota corner benches

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
RUN = os.environ.get("OTA_RUN", os.path.join(ROOT, "build", "ota_bench"))
DOC = RUN
OTA = os.environ.get("OTA_NETLIST", os.path.join(ROOT, "spice", "ota.spice"))
BIAS = os.environ.get("BIAS_NETLIST", os.path.join(ROOT, "spice", "bias.spice"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

CORNERS = [
    ("tt", "mos_tt", 1.20, 27),
    ("ss_cold", "mos_ss", 1.08, 0),
    ("ff_hot", "mos_ff", 1.32, 85),
    ("tt_hot", "mos_tt", 1.20, 85),
    ("ss_hot", "mos_ss", 1.08, 85),
    ("ff_cold", "mos_ff", 1.32, 0),
]
PASSIVES = {"mos_tt": ("res_typ", "cap_typ"), "mos_ss": ("res_wcs", "cap_wcs"),
            "mos_ff": ("res_bcs", "cap_bcs")}

DEVICES = {
    "xmt": "pmos", "xm1": "pmos", "xm2": "pmos",
    "xmp1": "pmos", "xmp2": "pmos", "xmpc1": "pmos", "xmpc2": "pmos",
    "xmnc1": "nmos", "xmnc2": "nmos", "xmn1": "nmos", "xmn2": "nmos",
    "xmf1": "nmos", "xmf2": "nmos",
    "xmbn": "pmos", "xmbnc": "nmos", "xmbnt": "nmos", "xmbnu": "nmos",
    "xmbp": "nmos", "xmbpc": "pmos", "xmbpt": "pmos",
}
# triode by design, left out of the saturation check
TRIODE = ("xmbnt", "xmbnu", "xmbpt")

CM_GAIN = 10

LOAD = 1.2e-12
NETWORKS = {
    "phase1": {"feedback": 0.625e-12, "ground": 5.75e-12},
    "phase2": {"feedback": 0.625e-12, "ground": 2.5e-12 + 0.12e-12},
}
GAIN_LIMITS_DB = (56.0, 52.0)
MAX_PARALLEL = 2


def header(corner, title):
    name, lib, vdd, temp = corner
    res, cap = PASSIVES[lib]
    return f"""{title} {name}
.lib cornerMOSlv.lib {lib}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.include {OTA}
.include {BIAS}

vvdd vdd 0 {vdd}
vvss vss 0 0

* bench fixture: the bias block on its own supply, enabled, with cmi taken from its vcmi tap
vfix fix 0 {vdd}
ven en 0 {vdd}
xbias fix vss en enb nbias pbias ncas pcas vcm cmi bias
"""


def cm_loop(suffix, vdd):
    return f"""
* bench fixture: behavioural common-mode loop with a very slow pole, closed at dc only
bcm{suffix} cmerr{suffix} 0 v = (v({suffix}outp)+v({suffix}outn))/2 - {vdd / 2:.4f}
rcm{suffix} cmerr{suffix} cmlp{suffix} 1g
ccm{suffix} cmlp{suffix} 0 1
bcmfb{suffix} {suffix}cmfb 0 v = v(nbias) + {CM_GAIN}*v(cmlp{suffix})
"""


def ngspice(name, text):
    deck = os.path.join(RUN, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=RUN, env=env,
                            capture_output=True, text=True, timeout=600)
    with open(os.path.join(RUN, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def values(text):
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", text, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def present():
    with open(OTA) as handle:
        text = handle.read().lower()
    return {device: kind for device, kind in DEVICES.items() if re.search(rf"^{device}\s", text, re.M)}


def op_deck(corner, vdp=0.0, tag="op"):
    name, _, vdd, _ = corner
    prints = []
    for device, kind in present().items():
        base = f"@n.xota.{device}.nsg13_lv_{kind}"
        for var in ("ids", "vds", "vdss", "gm", "gds"):
            prints.append(f"let {device}_{var} = {base}[{var}]")
    lets = "\n".join(prints)
    shows = " ".join(f"{d}_{v}" for d in present() for v in ("ids", "vds", "vdss", "gm", "gds"))
    text = header(corner, "ota operating point") + cm_loop("", vdd) + f"""
vdp xp cmi {vdp:.6e}
exn xn cmi xp cmi -1
xota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota
.control
set num_threads=1
op
{lets}
let isupply = -i(vvdd)
let voutp = v(outp)
let voutn = v(outn)
let vtail = v(xota.tail)
let vfoldp = v(xota.foldp)
let vcmfb = v(cmfb)
let vnbias = v(nbias)
let vpbias = v(pbias)
let vncas = v(ncas)
let vpcas = v(pcas)
let vcmi = v(cmi)
let vncx = v(xbias.ncx)
let vpcx = v(xbias.pcx)
print isupply voutp voutn vtail vfoldp vcmfb vnbias vpbias vncas vpcas vcmi vncx vpcx {shows}
.endc
.end
"""
    return values(ngspice(f"{name}_{tag}", text))


def open_loop(corner):
    name, _, vdd, _ = corner
    text = header(corner, "ota open loop") + cm_loop("", vdd) + f"""
vinp xp cmi dc 0 ac 0.5
vinn xn cmi dc 0 ac 0.5 180
xota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota
clp outp 0 {LOAD}
cln outn 0 {LOAD}
.control
set num_threads=1
ac dec 40 10 10g
let gain = -(v(outp)-v(outn))
let gaindb = db(gain)
let gainph = 180/pi*cph(gain)
meas ac a0db find gaindb at=100
meas ac ugf when gaindb=0
meas ac phugf find gainph at=ugf
let cin = abs(imag(i(vinp)))/(2*pi*frequency*0.5)
meas ac cinp find cin at=1meg
.endc
.end
"""
    return values(ngspice(f"{name}_open", text))


def swing(corner):
    name, _, vdd, _ = corner
    data = os.path.join(RUN, f"{name}_swing.dat")
    text = header(corner, "ota dc transfer") + cm_loop("", vdd) + f"""
vdp xp cmi 0
exn xn cmi xp cmi -1
xota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota
.control
set num_threads=1
dc vdp -4m 4m 5u
wrdata {data} v(outp) v(outn)
.endc
.end
"""
    ngspice(f"{name}_swing", text)
    raw = np.loadtxt(data)
    vdp, outp, outn = raw[:, 0], raw[:, 1], raw[:, 3]
    gain = np.abs(np.gradient(outp - outn, 2 * vdp))
    gain_db = 20 * np.log10(np.maximum(gain, 1e-9))
    vcm = vdd / 2
    center = int(np.argmin(np.abs(outp - vcm)))
    ranges = {}
    for limit in GAIN_LIMITS_DB:
        good = gain_db >= limit
        low = high = float("nan")
        if good[center]:
            lower = center
            while lower > 0 and good[lower - 1]:
                lower -= 1
            upper = center
            while upper < len(good) - 1 and good[upper + 1]:
                upper += 1
            low, high = sorted((outp[lower], outp[upper]))
        ranges[limit] = (low, high)
    edge = {}
    for offset in (-0.2, 0.2):
        order = np.argsort(outp)
        edge[offset] = (float(np.interp(vcm + offset, outp[order], gain_db[order])),
                        float(np.interp(vcm + offset, outp[order], vdp[order])))
    return ranges, edge


def loop_gain(corner, phase):
    name, _, vdd, _ = corner
    network = NETWORKS[phase]
    sides = ""
    for side in ("p", "n"):
        sides += f"""
rso{side} out{side} ao{side} 2k
cf{side} ao{side} bo{side} {network['feedback']}
rsx{side} bo{side} fb{side} 1k
cg{side} fb{side} 0 {network['ground']}
rdc{side} fb{side} cmi 100meg
cl{side} out{side} 0 {LOAD}
crl{side} rout{side} 0 {LOAD}
"""
    # keep the dc return resistor moderate, gate leakage through a teraohm would lift the replica inputs
    text = header(corner, f"ota loop gain {phase}") + cm_loop("", vdd) + cm_loop("r", vdd) + f"""
vgp gp cmi dc 0 ac 0.5
vgn gn cmi dc 0 ac 0.5 180
xota vdd vss gp gn outp outn cmfb pbias pcas ncas nbias ota
* replica loads each feedback node exactly like the opened input
xrep vdd vss fbp fbn routp routn rcmfb pbias pcas ncas nbias ota
{sides}
.control
set num_threads=1
ac dec 40 10 10g
let loop = -(v(fbp)-v(fbn))/(v(gp)-v(gn))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let beta = (v(fbp)-v(fbn))/(v(outp)-v(outn))
let betamag = mag(beta)
meas ac t0db find loopdb at=100k
meas ac fc when loopdb=0
meas ac phfc find loopph at=fc
meas ac beta0 find betamag at=100k
.endc
.end
"""
    found = values(ngspice(f"{name}_{phase}", text))
    return found


def slew_current(corner):
    name, _, vdd, _ = corner
    text = header(corner, "ota slew current") + f"""
vdp xp cmi 0.3
exn xn cmi xp cmi -1
vop outp 0 {vdd / 2:.4f}
von outn 0 {vdd / 2:.4f}
* bench fixture: cmfb at nbias, the held outputs need no common-mode loop
bcmfb cmfb 0 v = v(nbias)
xota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota
.control
set num_threads=1
op
let isink = -i(vop)
let isource = i(von)
print isink isource
.endc
.end
"""
    found = values(ngspice(f"{name}_slew", text))
    return min(found["isink"], found["isource"])


def cm_loop_gain(corner):
    name, _, vdd, _ = corner
    network = NETWORKS["phase2"]
    sides = ""
    for side in ("p", "n"):
        sides += f"""
rso{side} out{side} ao{side} 2k
cf{side} ao{side} bo{side} {network['feedback']}
rsx{side} bo{side} x{side} 1k
cg{side} x{side} 0 {network['ground']}
rdc{side} x{side} cmi 100meg
cl{side} out{side} 0 {LOAD}
"""
    text = header(corner, "ota common-mode loop gain") + f"""
* bench fixture: unity-gain cmfb as the switched-capacitor block drives it, opened for ac
bcm cmerr 0 v = (v(outp)+v(outn))/2 - {vdd / 2:.4f}
rcm cmerr cmlp 1g
ccm cmlp 0 1
bcmfb cmfbi 0 v = v(nbias) + v(cmlp)
vcmac cmfb cmfbi dc 0 ac 1
vinp xp cmi 0
vinn xn cmi 0
xota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota
{sides}
.control
set num_threads=1
ac dec 40 10 10g
let loop = -((v(outp)+v(outn))/2)/v(cmfb,cmfbi)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac t0db find loopdb at=1k
meas ac fc when loopdb=0
meas ac phfc find loopph at=fc
.endc
.end
"""
    return values(ngspice(f"{name}_cmloop", text))


def step(corner):
    name, _, vdd, _ = corner
    network = NETWORKS["phase2"]
    # input step for 0.2 V a side at the closed-loop gain ground/feedback
    delta = 0.2 * network["feedback"] / network["ground"]
    sides = ""
    for side, sign in (("p", 1), ("n", -1)):
        sides += f"""
vin{side} in{side} 0 pwl(0 0 200n 0 202n {sign * delta:.5f})
rso{side} out{side} ao{side} 2k
cf{side} ao{side} bo{side} {network['feedback']}
rsx{side} bo{side} x{side} 1k
cg{side} x{side} in{side} {network['ground']}
rdc{side} x{side} cmi 100meg
cl{side} out{side} 0 {LOAD}
"""
    text = header(corner, "ota full-scale step") + f"""
* bench fixture: unity-gain cmfb as the switched-capacitor block drives it, with a dc-only integrator for the offset
bcm cmerr 0 v = (v(outp)+v(outn))/2 - {vdd / 2:.4f}
rcm cmerr cmlp 1g
ccm cmlp 0 1
bcmfb cmfb 0 v = v(nbias) + {CM_GAIN}*v(cmlp) + v(cmerr)
xota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota
{sides}
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 4.2u
let outd = v(outp) - v(outn)
meas tran out0 find outd at=1.2u
meas tran out1 find outd at=3.2u
meas tran out2 find outd at=4.2u
meas tran outp1 find v(outp) at=3.2u
meas tran ncas0 find v(ncas) at=150n
meas tran ncasmin min v(ncas) from=200n to=4.2u
meas tran ncasmax max v(ncas) from=200n to=4.2u
let drift = (out1 - out0) / 2
let late = out2 - out1
print drift late
.endc
.end
"""
    found = values(ngspice(f"{name}_step", text))
    return {"drift": found.get("drift", float("nan")) * 1e3, "late": found.get("late", float("nan")) * 1e3,
            "outp": found.get("outp1", float("nan")),
            "ncas": max(found.get("ncasmax", 0) - found.get("ncas0", 0), found.get("ncas0", 0) - found.get("ncasmin", 0)) * 1e3}


def wake(corner):
    name, lib, vdd, temp = corner
    text = header(corner, "ota wake-up").replace(f"ven en 0 {vdd}", f"ven en 0 pwl(0 0 100n 0 101n {vdd})") + f"""
* bench fixture: unity-gain cmfb, as in the step test
bcm cmerr 0 v = (v(outp)+v(outn))/2 - {vdd / 2:.4f}
bcmfb cmfb 0 v = v(nbias) + v(cmerr)
vinp xp cmi 0
vinn xn cmi 0
xota vdd vss xp xn outp outn cmfb pbias pcas ncas nbias ota
clp outp 0 {LOAD}
cln outn 0 {LOAD}
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 8u 0 5n
meas tran ncasx_fin avg v(xota.ncasx) from=7.5u to=8u
meas tran pcasx_fin avg v(xota.pcasx) from=7.5u to=8u
meas tran fold_fin avg v(xota.foldp) from=7.5u to=8u
meas tran ncas_fin avg v(ncas) from=7.5u to=8u
meas tran vcm_fin avg v(vcm) from=7.5u to=8u
let badn = time * (abs(v(xota.ncasx) - ncasx_fin) gt 5m)
let badp = time * (abs(v(xota.pcasx) - pcasx_fin) gt 5m)
let badf = time * (abs(v(xota.foldp) - fold_fin) gt 5m)
let badc = time * (abs(v(ncas) - ncas_fin) gt 5m)
let badv = time * (abs(v(vcm) - vcm_fin) gt 5m)
let ncasx_us = (vecmax(badn) - 100n) * 1e6
let pcasx_us = (vecmax(badp) - 100n) * 1e6
let fold_us = (vecmax(badf) - 100n) * 1e6
let ncas_us = (vecmax(badc) - 100n) * 1e6
let vcm_us = (vecmax(badv) - 100n) * 1e6
print ncasx_us pcasx_us fold_us ncas_us vcm_us
.endc
.end
"""
    return values(ngspice(f"{name}_wake", text))


def run_corner(corner):
    name, _, vdd, _ = corner
    print(f"[{name}] operating point", flush=True)
    op = op_deck(corner)
    print(f"[{name}] open loop", flush=True)
    ol = open_loop(corner)
    print(f"[{name}] dc transfer", flush=True)
    ranges, edge = swing(corner)
    print(f"[{name}] saturation at the swing ends", flush=True)
    margins = {}
    for offset, (_, vdp) in edge.items():
        ends = op_deck(corner, vdp, tag=f"op{'hi' if offset > 0 else 'lo'}")
        margins[offset] = (ends.get("voutp", float("nan")),
                           min((ends[f"{d}_vds"] - ends[f"{d}_vdss"], d) for d in present() if d not in TRIODE))
    loops = {}
    for phase in NETWORKS:
        print(f"[{name}] loop gain {phase}", flush=True)
        loops[phase] = loop_gain(corner, phase)
    print(f"[{name}] slew current", flush=True)
    slew = slew_current(corner)
    print(f"[{name}] common-mode loop", flush=True)
    cm = cm_loop_gain(corner)
    print(f"[{name}] full-scale step", flush=True)
    settle = step(corner)
    print(f"[{name}] wake-up", flush=True)
    awake = wake(corner)
    return {"wake": awake, "settle": settle, "op": op, "ol": ol, "swing": (ranges, edge), "margins": margins, "loops": loops,
            "slew": slew, "cm": cm}


def report(results):
    rows = []
    for corner in CORNERS:
        result = results[corner[0]]
        op, ol, loops, cm = result["op"], result["ol"], result["loops"], result["cm"]
        ranges, edge = result["swing"]
        worst = min(result["margins"].values(), key=lambda item: item[1][0])[1]
        rows.append({
            "A0 at the output CM (dB)": f"{ol.get('a0db', float('nan')):.1f}",
            "A0 at CM -0.2 V / +0.2 V (dB)": f"{edge[-0.2][0]:.1f} / {edge[0.2][0]:.1f}",
            "outp range with A0 >= 56 dB (V)": "{:.3f} to {:.3f}".format(*ranges[56.0]),
            "outp range with A0 >= 52 dB (V)": "{:.3f} to {:.3f}".format(*ranges[52.0]),
            "worst VDS - VDSAT at CM +-0.2 V (mV)": f"{worst[0] * 1e3:.0f} ({worst[1]})",
            "pair gm (uS)": f"{op['xm1_gm'] * 1e6:.0f}",
            "input capacitance per side, differential drive (pF)": f"{ol.get('cinp', float('nan')) * 1e12:.3f}",
            "open-loop GBW, 1.2 pF per side (MHz)": f"{ol.get('ugf', float('nan')) / 1e6:.1f}",
            "phase 1 beta": f"{loops['phase1'].get('beta0', float('nan')):.3f}",
            "phase 1 PM (deg)": f"{180 + loops['phase1'].get('phfc', float('nan')):.1f}",
            "phase 1 tau (ns)": f"{1e9 / (2 * np.pi * loops['phase1'].get('fc', float('nan'))):.1f}",
            "phase 2 beta": f"{loops['phase2'].get('beta0', float('nan')):.3f}",
            "phase 2 PM (deg)": f"{180 + loops['phase2'].get('phfc', float('nan')):.1f}",
            "phase 2 tau (ns)": f"{1e9 / (2 * np.pi * loops['phase2'].get('fc', float('nan'))):.1f}",
            "CM loop crossover, unity cmfb (MHz)": f"{cm.get('fc', float('nan')) / 1e6:.1f}",
            "CM loop PM (deg)": f"{180 + cm.get('phfc', float('nan')):.1f}",
            "outp after the step, 3 us (V)": f"{result['settle']['outp']:.4f}",
            "differential drift 1 to 3 us after the step (mV/us)": f"{result['settle']['drift']:.3f}",
            "ncas disturbance in the step (mV)": f"{result['settle']['ncas']:.2f}",
            "ncasx / pcasx / fold node within 5 mV after en rises (us)": "{:.2f} / {:.2f} / {:.2f}".format(
                *(result["wake"].get(key, float("nan")) for key in ("ncasx_us", "pcasx_us", "fold_us"))),
            "ncas / vcm within 5 mV after en rises (us)": "{:.2f} / {:.2f}".format(
                *(result["wake"].get(key, float("nan")) for key in ("ncas_us", "vcm_us"))),
            "slew current per side (uA)": f"{result['slew'] * 1e6:.1f}",
            "supply current (uA)": f"{op['isupply'] * 1e6:.1f}",
            "pair VDS - VDSAT, gates at vcmi (mV)": f"{(op['xm1_vds'] - op['xm1_vdss']) * 1e3:.0f}",
            "fold node (V)": f"{op['vfoldp']:.3f}",
            "ncas / pcas from the bias block (V)": f"{op['vncas']:.3f} / {op['vpcas']:.3f}",
            "cmfb - nbias (mV)": f"{(op['vcmfb'] - op['vnbias']) * 1e3:.1f}",
        })
    lines = ["| quantity | " + " | ".join(c[0] for c in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for key in rows[0]:
        lines.append(f"| {key} | " + " | ".join(row[key] for row in rows) + " |")
    return "\n".join(lines)


def device_table(results):
    lines = ["| device | " + " | ".join(f"{c[0]} ID (uA) | {c[0]} VDS-VDSAT (mV)" for c in CORNERS) + " |",
             "|" + "---|" * (1 + 2 * len(CORNERS))]
    for device in present():
        cells = [device]
        for corner in CORNERS:
            op = results[corner[0]]["op"]
            cells += [f"{abs(op[device + '_ids']) * 1e6:.1f}",
                      f"{(op[device + '_vds'] - op[device + '_vdss']) * 1e3:.0f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    os.makedirs(RUN, exist_ok=True)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                os.path.join(RUN, ".spiceinit"))
    selected = [c for c in CORNERS if len(sys.argv) < 2 or c[0] in sys.argv[1:]]
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        outcomes = dict(zip([c[0] for c in selected], pool.map(run_corner, selected)))
    for name, result in outcomes.items():
        op, ol, loops = result["op"], result["ol"], result["loops"]
        ranges, edge = result["swing"]
        low, high = ranges[56.0]
        worst = min(result["margins"].values(), key=lambda item: item[1][0])[1]
        print(f"{name}: A0 {ol.get('a0db', 0):.1f} dB (edges {edge[-0.2][0]:.1f}/{edge[0.2][0]:.1f}), "
              f"gm {op['xm1_gm'] * 1e6:.0f} uS, "
              f"PM {180 + loops['phase1'].get('phfc', -180):.1f}/{180 + loops['phase2'].get('phfc', -180):.1f} deg, "
              f"swing {low:.3f} to {high:.3f} V, worst margin {worst[0] * 1e3:.0f} mV ({worst[1]}), "
              f"supply {op['isupply'] * 1e6:.1f} uA", flush=True)
    if len(outcomes) != len(CORNERS):
        return
    table = report(outcomes)
    devices = device_table(outcomes)
    print(table)
    print(devices)
    with open(os.path.join(DOC, "results.md"), "w") as handle:
        handle.write(table + "\n\n" + devices + "\n")


if __name__ == "__main__":
    main()
