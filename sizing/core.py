#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# CORE VALUES
UNIT = "rppd w=1u l=38.5u"          # long unit, about 9.8 kOhm
R2_UNITS = 11
RX_UNITS = 16
RY_UNITS = 100
BOTTOM_UNITS = 2                    # long units at the foot of the string
Q1_UNITS = 8
Q2_UNITS = 64
Q3_UNITS = 8
DUMMY_UNITS = 41                    # ring of the 11 by 11 array and its centre
RK8 = 26.7e3                        # zero-TC point of the first cut at 27 C
STEP = 6.0e-3                       # design step at 27 C
SEGMENT_W_UM = 4.0
CODES = 16

SWEEP_RK = np.linspace(23e3, 31.5e3, 18)


def simulate(deck_text, work, name):
    deck = work / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def header(corner_lines=("mos_tt", "res_typ", "hbt_typ")):
    mos, res, hbt = corner_lines
    return "\n".join([
        f".lib {MODELS}/models/cornerMOShv.lib {mos}",
        f".lib {MODELS}/models/cornerRES.lib {res}",
        f".lib {MODELS}/models/cornerHBT.lib {hbt}",
    ])


def chain(name, top, bottom, count, device=UNIT, body="VSS"):
    nodes = [top] + [f"{name.lower()}_{index}" for index in range(1, count)] + [bottom]
    return [f"X{name}_{index} {nodes[index]} {nodes[index + 1]} {body} {device}" for index in range(count)]


def resistance_fit(work):
    """Resistance of a 4 um rppd segment as a + b*l, from two lengths at 27 C."""
    lines = ["segment fit", header(), ".temp 27",
             "V1 p1 0 1", f"XR1 p1 0 0 rppd w={SEGMENT_W_UM}u l=4u",
             "V2 p2 0 1", f"XR2 p2 0 0 rppd w={SEGMENT_W_UM}u l=40u",
             ".control", "set num_threads=1", "op",
             "let r1 = -1/i(V1)", "let r2 = -1/i(V2)", "echo fit $&r1 $&r2", ".endc", ".end"]
    out = simulate("\n".join(lines) + "\n", work, "fit")
    match = re.search(r"^fit (\S+) (\S+)", out, re.M)
    if not match:
        raise RuntimeError("segment fit did not print")
    r1, r2 = (float(v) for v in match.groups())
    slope = (r2 - r1) / 36.0
    return r1 - 4.0 * slope, slope


def grading_deck(rk_length_um, temperature):
    """Core with a continuous Rk and an ideal loop, used for sizing only."""
    lines = ["tap grading", header(), f".temp {temperature}", "VVDD vdd 0 3.3"]
    for name, drain in (("MP1", "a"), ("MP2", "b"), ("MP3A", "vref"), ("MP3B", "vref")):
        lines.append(f"X{name} {drain} vg vdd vdd sg13_hv_pmos w=24u l=8u")
    lines.append(f"XRK b e2 0 rppd w=1u l={rk_length_um:.4f}u")
    lines += chain("R2", "vref", "n", R2_UNITS, body="0")
    lines += chain("RX", "n", "bq3", RX_UNITS, body="0")
    lines += chain("RY", "bq3", "0", RY_UNITS, body="0")
    lines.append("BLOOP vg 0 V = max(0.5, min(3.3, 2.4 + 1e4*(v(b)-v(a))))")
    lines += [f"XQ1_{i} a a 0 0 npn13G2 Nx=1 selft=0" for i in range(Q1_UNITS)]
    lines += [f"XQ2_{i} e2 e2 0 0 npn13G2 Nx=1 selft=0" for i in range(Q2_UNITS)]
    lines += [f"XQ3_{i} n bq3 0 0 npn13G2 Nx=1 selft=0" for i in range(Q3_UNITS)]
    lines += [".control", "set num_threads=1", "op",
              "let rk = v(b)/(-i(VVDD))", "echo grade $&v(vref) $&v(b) $&v(e2)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def grade(work):
    # Rk of a 1 um rppd of length l: calibrate from the unit itself
    unit_lines = ["unit", header(), ".temp 27", "V1 p 0 1", "XR1 p 0 0 " + UNIT,
                  "V2 q 0 1", "XR2 q 0 0 rppd w=1u l=77u",
                  ".control", "set num_threads=1", "op", "let r1 = -1/i(V1)", "let r2 = -1/i(V2)",
                  "echo unit $&r1 $&r2", ".endc", ".end"]
    match = re.search(r"^unit (\S+) (\S+)", simulate("\n".join(unit_lines) + "\n", work, "unit"), re.M)
    if not match:
        raise RuntimeError("unit fit did not print")
    unit_r, double_r = (float(v) for v in match.groups())
    unit_slope = (double_r - unit_r) / 38.5
    unit_fixed = unit_r - 38.5 * unit_slope

    def run(rk):
        length = (rk - unit_fixed) / unit_slope
        out = simulate(grading_deck(length, 27), work, f"grade_{rk:.0f}")
        found = re.search(r"^grade (\S+) (\S+) (\S+)", out, re.M)
        if not found:
            raise RuntimeError(f"grading run at Rk={rk:.0f} did not print")
        return float(found.group(1))

    with ThreadPoolExecutor(2) as pool:
        vref = np.array(list(pool.map(run, SWEEP_RK)))
    if np.any(np.diff(vref) >= 0):
        raise RuntimeError("Vref does not fall with Rk over the sweep")
    v8 = float(np.interp(RK8, SWEEP_RK, vref))
    targets = v8 + (np.arange(CODES) - 8) * STEP
    rk_codes = np.interp(targets, vref[::-1], SWEEP_RK[::-1])
    return rk_codes, unit_r, v8


def snap(length_um):
    return round(length_um / 0.005) * 0.005


def netlist(rk_codes, unit_r, fixed, slope):
    segments = -np.diff(rk_codes)
    bottom = rk_codes[-1] - BOTTOM_UNITS * unit_r
    if bottom < 500:
        raise RuntimeError(f"bottom segment of {bottom:.0f} Ohm is too short")
    lengths = (segments - fixed) / slope
    bottom_length = (bottom - fixed) / slope
    if lengths.min() < 0.5:
        raise RuntimeError("a tap segment is below the 0.5 um body length of rppd")

    out = ["* Generated by sizing/core.py from a tap grading run; do not edit by hand.",
           "* Rk by code (Ohm, 27 C): " + " ".join(f"{r:.0f}" for r in rk_codes),
           "",
           ".subckt hantap_core VDD VSS A B TAP VREF " + " ".join(f"SEL{k}" for k in range(CODES))
           + " " + " ".join(f"SELB{k}" for k in range(CODES)),
           "",
           "* Q1, EIGHT UNITS AS A DIODE",
           "* selft=0 because each unit runs near 0.25 to 0.5 uA and heats by microkelvins,",
           "* and the self-heating node stalls the solver at zero current.",
           ]
    out += [f"XQ1_{i} A A VSS VSS npn13G2 Nx=1 selft=0" for i in range(Q1_UNITS)]
    out += ["", "* Q2, SIXTY-FOUR UNITS AS A DIODE"]
    out += [f"XQ2_{i} E2 E2 VSS VSS npn13G2 Nx=1 selft=0" for i in range(Q2_UNITS)]
    out += ["", "* PTAT STRING", "* Tap 0 is B. Segments are 4 um wide so the heads stay near 6% of a segment."]
    taps = ["B"] + [f"T{k}" for k in range(1, CODES)]
    for k, (length, ohms) in enumerate(zip(lengths, segments)):
        out.append(f"XRS{k} {taps[k]} {taps[k + 1]} VSS rppd w={SEGMENT_W_UM:g}u l={snap(length):.3f}u  ; {ohms:.0f} Ohm")
    out.append(f"XRS15 T15 F1 VSS rppd w={SEGMENT_W_UM:g}u l={snap(bottom_length):.3f}u  ; {bottom:.0f} Ohm")
    foot = chain("RF", "F1", "E2", BOTTOM_UNITS)
    out += foot
    out += ["", "* OUTPUT STACK", "* R2 carries 2I; Rx over Ry sets m near 1.16 for a zero-TC point near 1.20 V."]
    out += chain("R2", "VREF", "N", R2_UNITS)
    out += chain("RX", "N", "BQ3", RX_UNITS)
    out += ["* Ry near 1 MOhm keeps IC3 above 1.5 uA at -40 C."]
    out += chain("RY", "BQ3", "VSS", RY_UNITS)
    out += ["", "* Q3, VBE MULTIPLIER"]
    out += [f"XQ3_{i} N BQ3 VSS VSS npn13G2 Nx=1 selft=0" for i in range(Q3_UNITS)]
    out += ["", "* NPN DUMMIES",
            "* Base and emitter on VSS, collector open. Dummies with every terminal on VSS stopped",
            "* the operating point of the whole circuit once extracted."]
    out += [f"XQD_{i} dummy_{i} VSS VSS VSS npn13G2 Nx=1 selft=0" for i in range(DUMMY_UNITS)]
    out += ["", "* TAP SWITCHES", "* Each gate feeds only the OTA input, so no branch current flows in a switch."]
    for k in range(CODES):
        out.append(f"XMN{k} {taps[k]} SEL{k} TAP VSS sg13_hv_nmos w=2u l=0.45u")
        out.append(f"XMP{k} {taps[k]} SELB{k} TAP VDD sg13_hv_pmos w=2u l=0.45u")
    out += ["", ".ends hantap_core", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Grade the string taps and write the core netlist.")
    parser.add_argument("--out", default=str(ROOT / "ip" / "hantap_core.spice"))
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        (work / ".spiceinit").write_text((MODELS / ".spiceinit").read_text())
        fixed, slope = resistance_fit(work)
        rk_codes, unit_r, v8 = grade(work)
    Path(args.out).write_text(netlist(rk_codes, unit_r, fixed, slope))
    print(f"code 8 at Rk {RK8:.0f} Ohm gives {v8:.4f} V with the ideal loop")
    print("Rk by code:", " ".join(f"{r:.0f}" for r in rk_codes))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
