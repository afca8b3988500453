import argparse
import json
import math
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from hantap import measure, model
from hantap.benches import code_points, emit, vdd
from hantap.spice import Session

NPN_TEMPS = np.arange(-40.0, 126.0, 15.0)
BLOCK_TEMPS = model.BLOCK_TEMPS
VBE_SWEEP = (0.35, 0.85, 0.005)
FIT_CURRENTS = (5e-9, 2e-6)         # per unit, around the core's 25 nA to 0.6 uA
BETA_CURRENT = 0.4e-6               # per unit, near Q3
GUESS_CURRENT = 2e-6
SAMPLES = 50
SEED = 1
SPREAD_PARTS = 200
SPREAD_SEED = 7
OFFSET_SWEEP = (-5e-3, 5e-3, 1e-5)  # V
OFFSET_WINDOW = 1e-3                # V either side of the 27 C offset, at the other temperatures
OTA_COLUMNS = ["i(VG0)", "i(VA0)", "i(VB0)", "i(VR0)"]
GAIN_STEP = 0.02                    # V at the OTA output
MISMATCH_LIBS = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")
STRING_NODES = ["b"] + [f"t{code}" for code in range(1, measure.CODES)]


# NETLIST PARTS

def subckt_lines(netlist_text, name):
    lines = []
    inside = False
    for line in joined(netlist_text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise ValueError(f"no subcircuit {name} in the netlist")


def joined(text):
    """Netlist lines with '+' continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def core_resistors(netlist_text):
    """The core's rppd instances, as its netlist has them, in a subcircuit of their own.

    The tap, foot and output nets keep their names in the schematic and, labelled,
    in the extraction, so the same ports serve both.
    """
    body = []
    for line in subckt_lines(netlist_text, "hantap_core"):
        words = line.split()
        if len(words) > 4 and words[4].lower() == "rppd":
            body.append(" ".join(words))
    if len(body) < 20:
        raise ValueError(f"found {len(body)} rppd instances in hantap_core")
    ports = ["vref", "n", "bq3"] + STRING_NODES + ["f1", "e2", "vss"]
    return "\n".join([f".subckt core_resistors {' '.join(ports)}"] + body + [".ends core_resistors"])


def mismatch_header(header_text, seed):
    """The corner's header with its mismatch sections and a seed of our own."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and any(name in words[1] for name in MISMATCH_LIBS):
            words[2] += "_mismatch"
            line = " ".join(words)
        elif words and words[0].lower() == ".option":
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if text.count("_mismatch") != len(MISMATCH_LIBS):
        raise ValueError("the header does not load the five model sections that have mismatch variants")
    if f"seed={seed}" not in text:
        raise ValueError("the header sets no seed")
    return text


# NPN UNIT

def npn_bench(session):
    """One npn13G2 unit as a diode and at VCE 0.75 V, over VBE and temperature."""
    start, stop, step = VBE_SWEEP
    circuit = """
VB b 0 0.6
XQD b b 0 0 npn13G2 Nx=1 selft=0
VC c 0 0.75
VBO bo 0 0.6
XQO c bo 0 0 npn13G2 Nx=1 selft=0
"""
    control = f"""
set wr_vecnames
set wr_singlescale
dc VB {start} {stop} {step} temp {NPN_TEMPS[0]:g} {NPN_TEMPS[-1]:g} {NPN_TEMPS[1] - NPN_TEMPS[0]:g}
wrdata npn_diode.txt i(VB)
dc VBO {start} {stop} {step} temp {NPN_TEMPS[0]:g} {NPN_TEMPS[-1]:g} {NPN_TEMPS[1] - NPN_TEMPS[0]:g}
wrdata npn_out.txt i(VC) i(VBO)
"""
    session.run("npn", session.deck("npn13G2 unit", circuit, control))
    diode = measure.read_table(session.folder / "npn_diode.txt", ["v-sweep", "i(VB)"])
    out = measure.read_table(session.folder / "npn_out.txt", ["i(VC)", "i(VBO)"])
    points = int(round((stop - start) / step)) + 1
    shape = (NPN_TEMPS.size, points)
    if diode["v-sweep"].size != NPN_TEMPS.size * points:
        raise ValueError(f"npn sweep has {diode['v-sweep'].size} points, expected {NPN_TEMPS.size * points}")
    vbe = diode["v-sweep"][:points]
    return fit_npn(vbe, -diode["i(VB)"].reshape(shape), -out["i(VC)"].reshape(shape),
                   -out["i(VBO)"].reshape(shape), NPN_TEMPS)


def fit_npn(vbe, emitter, collector, base, temps):
    """Emission coefficient and saturation current at each temperature, then their laws."""
    log_is, emission, beta = [], [], []
    for row, temp in enumerate(temps):
        used = (emitter[row] > FIT_CURRENTS[0]) & (emitter[row] < FIT_CURRENTS[1])
        if used.sum() < 5:
            raise ValueError(f"npn at {temp} C: {used.sum()} points between {FIT_CURRENTS} A")
        slope, intercept = np.polyfit(vbe[used], np.log(emitter[row][used]), 1)
        emission.append(1.0 / (slope * model.thermal_voltage(temp)))
        log_is.append(intercept)
        order = np.argsort(collector[row])
        gain = np.interp(BETA_CURRENT, collector[row][order], (collector[row] / base[row])[order])
        beta.append(gain)
    kelvin = model.kelvin(np.asarray(temps))
    n_tc, n0 = np.polyfit(kelvin - model.T_NOMINAL, emission, 1)
    n_law = n0 + n_tc * (kelvin - model.T_NOMINAL)
    ratio = kelvin / model.T_NOMINAL
    vt = model.BOLTZMANN * kelvin / model.CHARGE
    terms = np.column_stack([np.ones_like(kelvin), np.log(ratio) / n_law, -(1.0 - ratio) / (n_law * vt)])
    (log_is0, xti, eg), *_ = np.linalg.lstsq(terms, np.array(log_is), rcond=None)
    xtb, log_beta = np.polyfit(np.log(ratio), np.log(beta), 1)
    return model.Npn(log_is=float(log_is0), n=float(n0), n_tc=float(n_tc), xti=float(xti), eg=float(eg),
                     beta=float(math.exp(log_beta)), xtb=float(xtb))


# CORE RESISTORS

def resistor_bench(session, netlist_text, npn):
    """Tap, R2, Rx and Ry resistances with the core's own bias, over temperature."""
    circuit = core_resistors(netlist_text) + f"""
XR vref n bq3 {' '.join(STRING_NODES)} f1 e2 0 core_resistors
IB 0 b {GUESS_CURRENT:g}
VE e2 0 0.6
VR vref 0 1.2
VN n 0 0.75
VQ bq3 0 0.65
"""
    echoes = " ".join(f"v({node})" for node in STRING_NODES)
    body = f"""
alter VE dc = @VE@
op
print {echoes} v(e2) i(VR) i(VN) i(VQ)
"""
    lines = []
    for temp in NPN_TEMPS:
        level = float(npn.vbe(GUESS_CURRENT / model.Q2_UNITS, temp))
        lines += [f"option temp = {temp:g}", f"echo temp_mark = {temp:g}", body.replace("@VE@", f"{level:.6f}")]
    log = session.run("resistors", session.deck("core resistors", circuit, "\n".join(lines)))
    return fit_resistors(split_by_temp(log, NPN_TEMPS))


def split_by_temp(log, temps):
    """Figures printed after each temp_mark line, one block per temperature."""
    blocks = re.split(r"^temp_mark = (\S+)$", log, flags=re.M)
    found = {float(blocks[i]): blocks[i + 1] for i in range(1, len(blocks) - 1, 2)}
    if sorted(found) != sorted(float(temp) for temp in temps):
        raise ValueError(f"temperature blocks {sorted(found)} do not match {list(temps)}")
    return [(temp, found[float(temp)]) for temp in temps]


def fit_resistors(blocks):
    names = [f"v({node})" for node in STRING_NODES] + ["v(e2)", "i(vr)", "i(vn)", "i(vq)"]
    table = {name: [] for name in ("rk", "r2", "rx", "ry")}
    temps = []
    for temp, text in blocks:
        values = measure.read_figures(text, names)
        taps = np.array([values[f"v({node})"] for node in STRING_NODES]) - values["v(e2)"]
        table["rk"].append(taps / GUESS_CURRENT)
        current_r2 = -values["i(vr)"]                       # out of VR, into R2
        current_rx = current_r2 - values["i(vn)"]           # R2's current and VN's own into N
        current_ry = current_rx - values["i(vq)"]
        table["r2"].append((1.2 - 0.75) / current_r2)
        table["rx"].append((0.75 - 0.65) / current_rx)
        table["ry"].append(0.65 / current_ry)
        temps.append(temp)
    temps = np.array(temps)
    rk = np.array(table["rk"])
    if np.any(np.diff(rk, axis=1) >= 0):
        raise ValueError("tap resistances do not fall from code 0 to code 15")
    return model.Resistors(rk=tuple(fit_quadratic(temps, rk[:, code]) for code in range(measure.CODES)),
                           r2=fit_quadratic(temps, table["r2"]), rx=fit_quadratic(temps, table["rx"]),
                           ry=fit_quadratic(temps, table["ry"]))


def fit_quadratic(temps, values):
    """(R0, tc1, tc2) about 27 C."""
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise ValueError(f"non-positive resistance in {values}")
    dt = np.asarray(temps) - model.TRIM_TEMP
    c2, c1, c0 = np.polyfit(dt, values, 2)
    return (float(c0), float(c1 / c0), float(c2 / c0))


# MIRROR AND OTA

def first_pass(npn, resistors):
    """Currents and levels with an ideal mirror and OTA, to bias the block benches."""
    mirror = model.Mirror(temps=BLOCK_TEMPS, ratio_a=(1.0,) * 3, ratio_out=(2.0,) * 3, out_slope=0.0,
                          vref_ref=1.2, vg=(0.0,) * 3, vg_slope=0.0, current_ref=GUESS_CURRENT)
    ota = model.Ota(temps=BLOCK_TEMPS, offset=(0.0,) * 3, gain=(1e9,) * 3, noise_1k=1e-9)
    ideal = model.Parameters(npn=npn, resistors=resistors, mirror=mirror, ota=ota)
    levels = {}
    for temp in BLOCK_TEMPS:
        current = model.branch_current(ideal, 8, temp)
        vbe3 = float(npn.vbe(2 * current / model.Q3_UNITS, temp))
        levels[temp] = {"current": current, "va": float(npn.vbe(current / model.Q1_UNITS, temp)),
                        "vref": model.vref(ideal, 8, temp),
                        "emitter3": 2 * current - vbe3 / model.quadratic(resistors.ry, temp)}
    return levels


def mirror_bench(session, levels):
    """hantap_mirror with its drains held at the core's levels, VG and V(VREF) swept."""
    circuit = """
VVDD vdd 0 {vdd}
VG vg 0 2.5
VA a 0 0.6
VB b 0 0.6
VR vref 0 1.2
VI ibias 0 0.7
XMIRROR vdd vg a b vref ibias hantap_mirror
"""
    lines = ["set wr_vecnames", "set wr_singlescale"]
    for temp in BLOCK_TEMPS:
        level = levels[temp]
        tag = f"{temp:g}".replace("-", "m")
        lines += [f"option temp = {temp:g}", f"alter VA dc = {level['va']:.6f}", f"alter VB dc = {level['va']:.6f}",
                  f"dc VG {vdd() - 2.5:.3f} {vdd() - 0.2:.3f} 0.002 VR 1.0 1.4 0.1",
                  f"wrdata mirror_{tag}.txt i(VA) i(VB) i(VR)"]
    session.run("mirror", session.deck("mirror ratios", circuit, "\n".join(lines)))
    return fit_mirror(session.folder, levels)


def fit_mirror(folder, levels):
    vg_points = None
    ratio_a, ratio_out, slopes, gates, gate_slopes = [], [], [], [], []
    drains = np.arange(1.0, 1.4001, 0.1)
    for temp in BLOCK_TEMPS:
        tag = f"{temp:g}".replace("-", "m")
        table = measure.read_table(folder / f"mirror_{tag}.txt", ["v-sweep", "i(VA)", "i(VB)", "i(VR)"])
        sweep = table["v-sweep"]
        vg_points = sweep.size // drains.size
        if vg_points * drains.size != sweep.size:
            raise ValueError(f"mirror sweep at {temp} C has {sweep.size} points")
        shape = (drains.size, vg_points)
        vg = sweep[:vg_points]
        current_a, current_b, current_r = (table[name].reshape(shape) for name in ("i(VA)", "i(VB)", "i(VR)"))
        target = levels[temp]["current"]
        # current rises as VG falls, so interpolate on the reversed sweep
        at = []
        for row in range(drains.size):
            order = np.argsort(current_b[row])
            if not current_b[row][order][0] < target < current_b[row][order][-1]:
                raise ValueError(f"mirror at {temp} C never carries {target:.3e} A")
            gate = np.interp(target, current_b[row][order], vg[order])
            at.append((gate,
                       np.interp(gate, vg, current_a[row]) / target,
                       np.interp(gate, vg, current_r[row]) / target))
        at = np.array(at)
        middle = int(np.argmin(np.abs(drains - levels[temp]["vref"])))
        gates.append(float(at[middle, 0]))
        ratio_a.append(float(at[middle, 1]))
        slope, intercept = np.polyfit(drains, at[:, 2], 1)
        ratio_out.append(float(intercept + slope * 1.2))
        slopes.append(float(slope))
        row = current_b[middle]
        index = int(np.argmin(np.abs(row - target)))
        if not 0 < index < row.size - 1:
            raise ValueError(f"mirror at {temp} C carries {target:.3e} A only at the end of the VG sweep")
        gate_slopes.append(float((vg[index + 1] - vg[index - 1]) / (row[index + 1] - row[index - 1])))
    return model.Mirror(temps=BLOCK_TEMPS, ratio_a=tuple(ratio_a), ratio_out=tuple(ratio_out),
                        out_slope=float(np.mean(slopes)), vref_ref=1.2, vg=tuple(gates),
                        vg_slope=float(np.mean(gate_slopes)),
                        current_ref=float(levels[27.0]["current"]))


def ota_circuit(copy, level, gate):
    """hantap_ota with hantap_mirror as its load, its output held at the gate level that the
    mirror needs for the branch current, and its input difference taken from VIN.

    Offset is the input difference at which the OTA's output current into that level is zero.
    A servo loop around the OTA's gain of 1e5 stalled Newton, while this sweep has no loop.
    """
    c = copy
    return f"""
VA{c} a{c} 0 {level['va']:.6f}
VB{c} b{c} 0 {level['va']:.6f}
VR{c} vref{c} 0 {level['vref']:.6f}
VG{c} vg{c} 0 {gate:.6f}
XMIRROR{c} vdd vg{c} a{c} b{c} vref{c} ibias{c} hantap_mirror
XOTA{c} vdd 0 inp{c} a{c} vg{c} ibias{c} out1{c} vdd 0 hantap_ota
EIN{c} inp{c} a{c} vin 0 1
"""


def input_sweep(copies):
    start, stop, step = OFFSET_SWEEP
    return f"""
set wr_vecnames
set wr_singlescale
dc VIN {start:g} {stop:g} {step:g}
wrdata @FILE@ {' '.join(f'i(VG{c})' for c in range(copies))}
"""


def zero_crossing(vin, current, where):
    """The input difference where the output current changes sign, exactly once."""
    signs = np.sign(current)
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    if changes.size != 1:
        raise ValueError(f"{where}: the output current changes sign {changes.size} times over the input sweep")
    i = changes[0]
    return float(vin[i] - current[i] * (vin[i + 1] - vin[i]) / (current[i + 1] - current[i]))


def ota_bench(session, levels, mirror, temp_corner):
    """Offset and gain at each block temperature, input noise at the corner's temperature."""
    offsets, gains = [], []
    for temp in BLOCK_TEMPS:
        gate = mirror.at("vg", temp)
        tag = f"{temp:g}".replace("-", "m")
        circuit = "VVDD vdd 0 {vdd}\nVIN vin 0 DC 0 AC 1\n" + ota_circuit(0, levels[temp], gate)
        control = f"option temp = {temp:g}\n" + input_sweep(1).replace("@FILE@", f"ota_{tag}.txt")
        control += f"alter VG0 dc = {gate + GAIN_STEP:.6f}\n" + input_sweep(1).replace("@FILE@", f"ota_{tag}_up.txt")
        session.run(f"ota_{tag}", session.deck(f"OTA at {temp:g} C", circuit, control))
        found = []
        for name in (f"ota_{tag}.txt", f"ota_{tag}_up.txt"):
            table = measure.read_table(session.folder / name, ["v-sweep", "i(VG0)"])
            found.append(zero_crossing(table["v-sweep"], table["i(VG0)"], f"OTA at {temp:g} C"))
        if found[1] == found[0]:
            raise ValueError(f"OTA at {temp:g} C: the offset did not move with the output level")
        offsets.append(found[0])
        gains.append(abs(GAIN_STEP / (found[1] - found[0])))

    noise_temp = min(BLOCK_TEMPS, key=lambda temp: abs(temp - temp_corner))
    index = BLOCK_TEMPS.index(noise_temp)
    circuit = ("VVDD vdd 0 {vdd}\n" + f"VIN vin 0 DC {offsets[index]:.9f} AC 1\n"
               + ota_circuit(0, levels[noise_temp], mirror.at("vg", noise_temp)))
    session.run("ota_noise", session.deck("OTA noise", circuit, f"""
option temp = {noise_temp:g}
op
noise v(out10) VIN dec 10 100 10k
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata ota_noise.txt inoise_spectrum
"""))
    table = measure.read_table(session.folder / "ota_noise.txt", ["frequency", "inoise_spectrum"])
    density = float(np.interp(3.0, np.log10(table["frequency"]), table["inoise_spectrum"]))
    return model.Ota(temps=BLOCK_TEMPS, offset=tuple(offsets), gain=tuple(gains), noise_1k=density)


# MISMATCH
# Every draw is taken at each block temperature. The kit draws its mismatch when ngspice
# reads the netlist, so runs of one netlist and seed, and the analyses of one run, all
# see the same draw.

def mismatch_bench(session, netlist_text, levels, mirror):
    """Fixed-seed draws of the blocks that set the spread, SAMPLES of each at every block temperature."""
    header = session.folder / "mismatch_header.spice"
    header.write_text(mismatch_header(session.header.read_text(), SEED))
    seeded = Session(session.folder, header, session.netlist)
    draws = npn_draws(seeded, levels)
    draws.update(resistor_draws(seeded, netlist_text, levels))
    draws.update(ota_draws(session, levels, mirror))
    return model.spread_from_draws(BLOCK_TEMPS, draws)


def each_temperature(session, name, title, circuit, analysis):
    """The log of one run at each block temperature, of the circuit that circuit(temp) gives.

    In a deck of fifty copies a second analysis of the same run took several times as long
    as a run of its own, so each temperature gets its own run.
    """
    return [session.run(f"{name}_{temp_tag(temp)}",
                        session.deck(title, circuit(temp), f"option temp = {temp:g}\n{analysis}"))
            for temp in BLOCK_TEMPS]


def temp_tag(temp):
    return f"{temp:g}".replace("-", "m")


def npn_draws(seeded, levels):
    """Q1 (8 units) against Q2 (64 units) and Q3 (8 units) as diodes, at the core's currents."""
    def circuit(temp):
        current, emitter3 = levels[temp]["current"], levels[temp]["emitter3"]
        lines = []
        for copy in range(SAMPLES):
            lines.append(f"I1_{copy} 0 a{copy} {current:.6e}")
            lines += [f"XQ1_{copy}_{unit} a{copy} a{copy} 0 0 npn13G2 Nx=1 selft=0" for unit in range(model.Q1_UNITS)]
            lines.append(f"I2_{copy} 0 e{copy} {current:.6e}")
            lines += [f"XQ2_{copy}_{unit} e{copy} e{copy} 0 0 npn13G2 Nx=1 selft=0" for unit in range(model.Q2_UNITS)]
            lines.append(f"I3_{copy} 0 q{copy} {emitter3:.6e}")
            lines += [f"XQ3_{copy}_{unit} q{copy} q{copy} 0 0 npn13G2 Nx=1 selft=0" for unit in range(model.Q3_UNITS)]
        return "\n".join(lines)

    prints = "op\n" + "\n".join(f"print v(a{copy}) v(e{copy}) v(q{copy})" for copy in range(SAMPLES))
    delta, vbe3 = [], []
    for log in each_temperature(seeded, "mismatch_npn", "npn pair mismatch", circuit, prints):
        values = measure.read_figures(log, [f"v({kind}{copy})" for copy in range(SAMPLES) for kind in "aeq"])
        delta.append([values[f"v(a{copy})"] - values[f"v(e{copy})"] for copy in range(SAMPLES)])
        vbe3.append([values[f"v(q{copy})"] for copy in range(SAMPLES)])
    return {"delta_vbe": np.transpose(delta), "vbe3": np.transpose(vbe3)}


def resistor_draws(seeded, netlist_text, levels):
    """R2 against the code 8 tap, and Rx against Ry, in copies of the core's resistors."""
    def circuit(temp):
        lines = [core_resistors(netlist_text)]
        for copy in range(SAMPLES):
            nodes = " ".join(f"{node}_{copy}" for node in ["vref", "n", "bq3"] + STRING_NODES + ["f1", "e2"])
            lines += [f"XR{copy} {nodes} 0 core_resistors",
                      f"IB{copy} 0 b_{copy} {levels[temp]['current']:.6e}", f"VE{copy} e2_{copy} 0 0.6",
                      f"VR{copy} vref_{copy} 0 1.2", f"VN{copy} n_{copy} 0 0.75", f"VQ{copy} bq3_{copy} 0 0.65"]
        return "\n".join(lines)

    prints = "op\n" + "\n".join(f"print v(t8_{copy}) i(VR{copy}) i(VN{copy}) i(VQ{copy})" for copy in range(SAMPLES))
    logs = each_temperature(seeded, "mismatch_resistors", "resistor mismatch", circuit, prints)
    r2_rk, rx_ry = [], []
    for temp, log in zip(BLOCK_TEMPS, logs):
        names = [f"{kind}{copy})" for copy in range(SAMPLES) for kind in ("v(t8_", "i(vr", "i(vn", "i(vq")]
        values = measure.read_figures(log, names)
        current = levels[temp]["current"]
        r2_rk.append([]), rx_ry.append([])
        for copy in range(SAMPLES):
            rk8 = (values[f"v(t8_{copy})"] - 0.6) / current
            i_r2 = -values[f"i(vr{copy})"]
            i_rx = i_r2 - values[f"i(vn{copy})"]
            i_ry = i_rx - values[f"i(vq{copy})"]
            r2_rk[-1].append((0.45 / i_r2) / rk8)
            rx_ry[-1].append((0.1 / i_rx) / (0.65 / i_ry))
    return {"r2_rk": np.transpose(r2_rk), "rx_ry": np.transpose(rx_ry)}


def ota_draws(session, levels, mirror):
    """OTA offset and mirror ratios, one run a draw with the seed of its own.

    One sweep over fifty copies ran for minutes where fifty runs of one copy take seconds.
    The 27 C sweep covers the whole input range, and the other temperatures sweep a window
    around its crossing, so that a run at three temperatures costs about what one did.
    """
    level = levels[model.TRIM_TEMP]
    circuit = "VVDD vdd 0 {vdd}\nVIN vin 0 DC 0\n" + ota_circuit(0, level, mirror.at("vg", model.TRIM_TEMP))
    offset, ratio_a, ratio_out = [], [], []
    for copy in range(SAMPLES):
        header = session.folder / f"mismatch_header_{copy}.spice"
        header.write_text(mismatch_header(session.header.read_text(), SEED + copy))
        drawn = Session(session.folder, header, session.netlist)
        name = f"mismatch_ota_{copy}"
        drawn.run(name, drawn.deck("OTA and mirror mismatch", circuit, ota_draw_control(levels, mirror, name)))
        offset.append([]), ratio_a.append([]), ratio_out.append([])
        for temp in BLOCK_TEMPS:
            table = measure.read_table(session.folder / f"{name}_{temp_tag(temp)}.txt", ["v-sweep"] + OTA_COLUMNS)
            crossing = zero_crossing(table["v-sweep"], table["i(VG0)"], f"OTA draw {copy} at {temp:g} C")
            at = {column: float(np.interp(crossing, table["v-sweep"], table[column])) for column in OTA_COLUMNS[1:]}
            offset[-1].append(crossing)
            ratio_a[-1].append(at["i(VA0)"] / at["i(VB0)"])
            ratio_out[-1].append(at["i(VR0)"] / at["i(VB0)"])
    return {"offset": offset, "ratio_a": ratio_a, "ratio_out": ratio_out}


def ota_draw_control(levels, mirror, name):
    """27 C over the whole input sweep, then the other temperatures within OFFSET_WINDOW of its crossing."""
    start, stop, step = OFFSET_SWEEP
    control = ["set wr_vecnames", "set wr_singlescale"]
    for temp in sorted(BLOCK_TEMPS, key=lambda temp: temp != model.TRIM_TEMP):
        level = levels[temp]
        control += [f"option temp = {temp:g}",
                    f"alter VA0 dc = {level['va']:.6f}", f"alter VB0 dc = {level['va']:.6f}",
                    f"alter VR0 dc = {level['vref']:.6f}", f"alter VG0 dc = {mirror.at('vg', temp):.6f}"]
        if temp == model.TRIM_TEMP:
            control += [f"dc VIN {start:g} {stop:g} {step:g}", "meas dc crossing when i(VG0)=0",
                        f"let low = crossing - {OFFSET_WINDOW:g}", f"let high = crossing + {OFFSET_WINDOW:g}",
                        'set low = "$&low"', 'set high = "$&high"']
        else:
            control.append(f"dc VIN $low $high {step:g}")
        control.append(f"wrdata {name}_{temp_tag(temp)}.txt {' '.join(OTA_COLUMNS)}")
    return "\n".join(control)


# TRANSISTORS

def transistor_codes(session):
    """The whole circuit's Vref at each code, each an operating point after one power-up."""
    _, vref, vdes = code_points(session, "transistors")
    return np.array(vref), vdes


# BENCH

def corner_temp(header):
    text = Path(header).read_text()
    found = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not found:
        raise ValueError("the header sets no temperature")
    return float(found.group(1))


def model_bench(session, spread=False):
    """The model's parameters from the block benches, against the transistors' Vref at each code.

    With spread, it also draws the blocks' mismatch at each block temperature and prints the
    spread of the model's parts. Those draws take two thirds of the run and serve the
    trim-yield sweeps only, so the bench model leaves them out and model_spread runs them.
    """
    netlist_text = session.netlist.read_text()
    temp = corner_temp(session.header)
    npn = npn_bench(session)
    resistors = resistor_bench(session, netlist_text, npn)
    levels = first_pass(npn, resistors)
    mirror = mirror_bench(session, levels)
    ota = ota_bench(session, levels, mirror, temp)
    parameters = model.Parameters(npn=npn, resistors=resistors, mirror=mirror, ota=ota)
    drawn = mismatch_bench(session, netlist_text, levels, mirror) if spread else None
    transistors, vdes = transistor_codes(session)
    record = {"parameters": asdict(parameters), "vdes": vdes, "corner_temp": temp}
    if drawn is not None:
        record["spread"] = asdict(drawn)
    (session.folder / "parameters.json").write_text(json.dumps(record, indent=1))
    predicted = model.vref_codes(parameters, temp)
    code, _, drift = model.trimmed(parameters, vdes)
    emit({f"model_code{c}_v": predicted[c] for c in range(measure.CODES)})
    emit({f"transistor_code{c}_v": transistors[c] for c in range(measure.CODES)})
    emit({
        "error_mv": model.model_error_mv(predicted, transistors),
        "vref8_v": predicted[8],
        "vref8_27c_error_mv": abs(1e3 * (model.vref(parameters, 8, model.TRIM_TEMP) - vdes)),
        "trim_code": code,
        "drift_ppm": drift,
        "noise_1k_uv": 1e6 * model.noise_density(parameters, 8, temp),
        "mirror_ratio_out": mirror.at("ratio_out", temp),
        "ota_offset_uv": 1e6 * ota.at("offset", temp),
        "ota_gain_db": 20 * math.log10(ota.at("gain", temp)),
    })
    if drawn is not None:
        emit(drawn_figures(parameters, drawn, vdes))


def drawn_figures(parameters, drawn, vdes):
    """The spread of SPREAD_PARTS drawn parts, and each term's sigma and temperature law."""
    parts = model.spread_figures(parameters, drawn, vdes, SPREAD_PARTS, SPREAD_SEED,
                                 temps=np.linspace(-40.0, 125.0, 12))
    middle = BLOCK_TEMPS.index(model.TRIM_TEMP)
    figures = {
        "spread_mv": 1e3 * float(np.std(parts["untrimmed_v"], ddof=1)),
        "trim_error_worst_mv": float(np.max(np.abs(parts["trim_error_mv"]))),
        "drift_median_ppm": float(np.median(parts["drift_ppm"])),
        "drift_worst_ppm": float(np.max(parts["drift_ppm"])),
        "sigma_delta_vbe_uv": 1e6 * drawn.sigma("delta_vbe")[middle],
        "sigma_offset_uv": 1e6 * drawn.sigma("offset")[middle],
    }
    # Deviation at each end per unit deviation at 27 C, which is T/T0 for a term in proportion to T
    figures.update({f"law_{name}_{end}": drawn.law(name)[index] for name in model.TERMS
                    for end, index in (("cold", 0), ("hot", -1))})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's block benches and its agreement with the transistors.")
    parser.add_argument("--spread", action="store_true",
                        help="also draw the mismatch of the blocks that set the spread, for the trim-yield sweeps")
    args = parser.parse_args(argv)
    try:
        model_bench(Session(), spread=args.spread)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
