import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from hantap import measure
from hantap.spice import BENCHES, STEP, TIMESTEP, TRAN_STEPS, Session, nodesets, power_up_value

CODES = range(measure.CODES)
FIRST_US = 80            # power-up at code 0 before the walk
WINDOW_US = 20           # settling time of each code
SAMPLE_BEFORE_US = 0.5
EDGE_US = 0.1            # TRIM source edges, before the 1 kOhm pin resistance
TEMP_RANGE = (-40.0, 125.0)


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def dut(sources):
    return f".include {BENCHES / 'dut.inc'}\n{sources}"


def inline_dut(top=None, cell="hantap"):
    """The pins and load of dut.inc as text, around another top when one is given."""
    pins = (BENCHES / "dut.inc").read_text()
    pins = replace_once(pins, ".include ../ip/hantap.spice",
                        top if top is not None else f".include {BENCHES.parent / 'ip' / 'hantap.spice'}")
    pins = replace_once(pins, ".include vdes.spice", f".include {BENCHES / 'vdes.spice'}")
    return replace_once(pins, "vref hantap\n", f"vref {cell}\n")


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise RuntimeError(f"expected '{old.strip()}' once in the bench circuit, found it {text.count(old)} times")
    return text.replace(old, new)


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "nan"))


def vddd():
    return float(os.environ.get("SIGNOFF_VDDD", "nan"))


def held_pins(code):
    """Pins held at a code; they ramp with VDDD in a power-up."""
    return "\n".join(f"VTRIM{bit} trim{bit}_src 0 DC {level * vddd():g} PWL(0 0 10u {level * vddd():g})"
                     for bit, level in enumerate(bits(code)))


def fixed_code(code):
    return dut(held_pins(code))


def sample_times(count):
    """End of each code window of a walk, in us."""
    return [FIRST_US + index * WINDOW_US - SAMPLE_BEFORE_US for index in range(count)]


def code_walk(codes, first_us, window_us):
    """Pins that hold codes[0] through a power-up, then step through codes with real edges."""
    vddd_level = vddd()
    lines = []
    for bit in range(4):
        level = bits(codes[0])[bit] * vddd_level
        points = ["0 0", f"10u {level:g}"]
        for index, code in enumerate(codes[1:]):
            start = first_us + index * window_us
            points.append(f"{start:g}u {level:g}")
            level = bits(code)[bit] * vddd_level
            points.append(f"{start + EDGE_US:g}u {level:g}")
        lines.append(f"VTRIM{bit} trim{bit}_src 0 PWL({' '.join(points)})")
    return dut("\n".join(lines))


def with_temp(control, temp):
    return (f"set temp = {temp}\n" if temp is not None else "") + control


SUPPLY_ECHO = "let point = v(vdd)\necho \"vdd_check = $&point\"\n"


def check_supply(log):
    expected = vdd()
    seen = measure.read_figures(log, ["vdd_check"])["vdd_check"]
    if not abs(seen - expected) < 1e-3:
        raise RuntimeError(f"the solution has VDD at {seen} V, not {expected} V")


def operating_point(session, name, code, control, temp=None):
    """Run control on the circuit at a fixed code, from the state of a power-up."""
    control = with_temp("op\n" + SUPPLY_ECHO + control, temp)
    log = session.settled(name, fixed_code(code), control, with_temp("", temp))
    check_supply(log)
    return log


# VREF AT CODE 8

def vref8(session):
    log = operating_point(session, "vref8", 8, """
echo "vref_v = $&v(vref)"
echo "vdes_v = $&v(vdes)"
""")
    values = measure.read_figures(log, ["vref_v", "vdes_v"])
    emit({"vref_v": values["vref_v"], "vdes_v": values["vdes_v"],
          "error_mv": 1000 * (values["vref_v"] - values["vdes_v"])})


# STATIC CODES
# Each code is an operating point after one power-up at code 8 and 27 C. Newton can't flip
# a level shifter's latch against node sets of another code, so the decoder's own nets take
# their node sets from a run of the decoder alone at that code, and the rest from the
# power-up. Newton from node sets fails at 125 C, where the long rppd strings swing from one
# iteration to the next, so every point is solved at 27 C and carried to its temperature by
# a DC sweep of the temperature.
#
# The decoder's outputs drive only the gates of the core's switches and the power-down
# inputs, so in DC the whole circuit at a code is the circuit whose decoder outputs are held
# at the levels that the decoder alone gives at that code. With them held by sources, one
# netlist load serves all codes, each set by alter, where a load of its own took most of a
# code's time. A code that does not converge so is tried again on the whole circuit.

ANALOG_BLOCKS = ("XMIRROR", "XOTA", "XSTART", "XCORE")
DECODER_NET = re.compile(r"^v\((xdut\.xdecoder\..*|xdut\.selb?\d+|trim\d(_src)?)\)$")
ANCHOR_TEMP = 27.0
FINE_STEP_C = 6.7       # largest temperature step of a sweep tried again
# The power-up only gives node sets, and Newton then settles each code to reltol=1e-6 from
# them, so it runs at a reltol of 1e-3, which takes it in about half the time. At 3e-3 it
# had not started the core by 80 us at slow.
POWER_UP_OPTIONS = "option reltol=1e-3"
# The start-up circuit has Vref within 1% of its final value at most 10.4 us after the
# ramp at every corner, crossing and seed of the crossings run, so 25 us leaves Newton a
# settled state.
STATIC_POWER_UP_US = 25
# Only its end state is read, and at a 200 ns print step it ends in the same state to the
# printed digits in 60% of the time. At -40 C the npn13G2 of the start-up reference stopped
# some seeds at the first two print steps.
STATIC_POWER_UP_STEPS = ("200n", "160n", "120n", "100n")


def decoder_top():
    """The top with its decoder alone, so that the decoder's nets keep their names."""
    kept = []
    for line in joined_lines((BENCHES.parent / "ip" / "hantap.spice").read_text()):
        words = line.split()
        if words and words[0].upper() in ANALOG_BLOCKS:
            continue
        kept.append(line)
    top = "\n".join(kept)
    return renamed_top(top, "hantap_decoder_alone")


DECODER_OUTPUTS = [f"SEL{code}" for code in CODES] + [f"SELB{code}" for code in CODES] + ["PDH"]


def held_top():
    """The top with its decoder's outputs held by sources, VHELD_<net>, at 0 V until altered."""
    kept = []
    for line in joined_lines((BENCHES.parent / "ip" / "hantap.spice").read_text()):
        words = line.split()
        if words and words[0].upper() == "XDECODER":
            kept += [f"VHELD_{net} {net} VSS DC 0" for net in DECODER_OUTPUTS]
            continue
        kept.append(line)
    if not any(line.startswith("VHELD_") for line in kept):
        raise RuntimeError("the top has no XDECODER line to hold")
    top = "\n".join(kept)
    return renamed_top(top, "hantap_held")


def renamed_top(top, name):
    """The text of the top hantap as a subcircuit called name."""
    top = replace_once(top, ".subckt hantap ", f".subckt {name} ")
    return replace_once(top, ".ends hantap", f".ends {name}")


def state_levels(state, nets):
    """The voltages of nets of the top (xdut.<net>) in a wrnodev file."""
    return {net: power_up_value(state, f"v(xdut.{net})") for net in nets}


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def pin_levels(code):
    return {f"vtrim{bit}": level * vddd() for bit, level in enumerate(bits(code))}


def is_decoder_net(line):
    return bool(DECODER_NET.match(line.split()[1]))


def header_temp(session):
    found = re.search(r"^\.temp\s+(\S+)", session.header.read_text(), re.M)
    if not found:
        raise RuntimeError(f"{session.header} sets no temperature")
    return measure.parse_number(found.group(1), str(session.header))


def temp_sweep(temp, largest=None, start=ANCHOR_TEMP):
    """A DC sweep from start to temp in two equal steps, or in equal steps of at most largest
    (C), each a point that Newton reaches from the one before. One step of 67 C from 27 C to
    -40 C failed, and whether two steps of 33.5 C or five of 13.4 C reach -40 C at slow
    changes with small changes of the circuit."""
    if temp == start:
        return f"dc temp {start:g} {start:g} 1"
    steps = 2 if largest is None else max(1, math.ceil(abs(temp - start) / largest - 1e-9))
    return f"dc temp {start:g} {temp:g} {(temp - start) / steps:g}"


class CodeStates:
    """Node sets for an operating point at any code, at anchor (C)."""

    def __init__(self, session, name, anchor=ANCHOR_TEMP):
        self.session = session
        self.anchor = anchor
        self.power_up = session.folder / f"{name}_powerup.ic"
        session.power_up(f"{name}_powerup", fixed_code(8), with_temp(POWER_UP_OPTIONS, anchor),
                         length_us=STATIC_POWER_UP_US, steps=STATIC_POWER_UP_STEPS)
        self.decoder = {}
        lines = []
        for code in CODES:
            lines += [f"alter {source} dc = {level:g}" for source, level in pin_levels(code).items()]
            lines += ["op", f"wrnodev {name}_decoder{code}.ic"]
            self.decoder[code] = session.folder / f"{name}_decoder{code}.ic"
        session.run(f"{name}_decoder", session.deck(f"{name}, decoder alone",
                                                   inline_dut(decoder_top(), "hantap_decoder_alone") + held_pins(8),
                                                   with_temp("\n".join(lines), anchor)))

    def held(self):
        """The circuit with the decoder's outputs held, and its node sets from the power-up."""
        held_nets = {f"v(xdut.{net.lower()})" for net in DECODER_OUTPUTS}
        sets = [line for line in nodesets(self.power_up).splitlines()
                if not is_decoder_net(line) and line.split()[1].lower() not in held_nets]
        return inline_dut(held_top(), "hantap_held") + held_pins(8), "\n".join(sets)

    def hold(self, code):
        """alter lines that set the held decoder outputs to their levels at code."""
        levels = state_levels(self.decoder[code], DECODER_OUTPUTS)
        return "\n".join(f"alter v.xdut.vheld_{net.lower()} dc = {levels[net]:.10g}" for net in DECODER_OUTPUTS)

    def nodesets(self, code, every_node=False):
        circuit = [line for line in nodesets(self.power_up, every_node).splitlines() if not is_decoder_net(line)]
        decoder = [line for line in nodesets(self.decoder[code], every_node).splitlines() if is_decoder_net(line)]
        if not decoder:
            raise RuntimeError(f"the decoder run at code {code} left no decoder nets")
        return "\n".join(circuit + decoder)

    def sweeps(self, name, codes, control, finer=None):
        """Run control, a template of DC sweeps from 27 C whose {code} is the code, at each code.

        control must echo sweep_done_{code} once its last sweep has converged. A code that
        did not is tried again with finer, a template with smaller steps where one is given,
        and then once more with node sets on every net, the devices' inner nodes included.
        Every code is first run on one load of the circuit with the decoder's outputs held.
        Returns the log in which each code converged.
        """
        logs = {}
        circuit, sets = self.held()
        held = "\n".join(f"{self.hold(code)}\n{control.format(code=code).strip()}\ndestroy all" for code in codes)
        log = self.session.newton(f"{name}_held", [("all", circuit, sets, held)])
        for code in codes:
            if swept(log, code):
                logs[code] = log
        attempts = [(name, False, control)]
        if finer is not None:
            attempts.append((f"{name}_finer", False, finer))
        attempts.append((f"{name}_every_node", True, finer or control))
        missing = [code for code in codes if code not in logs]
        for label, every_node, template in attempts:
            if not missing:
                break
            circuits = [(code, fixed_code(code), self.nodesets(code, every_node), template.format(code=code))
                        for code in missing]
            log = self.session.newton(label, circuits)
            for code in missing:
                if swept(log, code):
                    logs[code] = log
            missing = [code for code in missing if code not in logs]
        if missing:
            raise RuntimeError(f"no operating point by Newton at codes {missing} "
                               f"(see {self.session.folder / attempts[-1][0]}.log)")
        return logs


def swept(log, code):
    return re.search(rf"^sweep_done_{code} = 1$", log, re.M) is not None


def code_values(states, name, codes, temp, label=None):
    """Vref at each of codes and Vdes, at temp, from the node sets of states."""
    control = """
set wr_vecnames
set wr_singlescale
{sweep}
if $sim_status = 0
echo "sweep_done_{{code}} = 1"
wrdata {name}_code{{code}}.txt v(vref) v(vdes) v(vdd)
end
"""
    finer = None if temp == states.anchor else control.format(sweep=temp_sweep(temp, FINE_STEP_C, states.anchor),
                                                               name=name)
    states.sweeps(label or name, codes, control.format(sweep=temp_sweep(temp, start=states.anchor), name=name),
                  finer=finer)
    vref, vdes = {}, None
    for code in codes:
        table = measure.read_table(states.session.folder / f"{name}_code{code}.txt",
                                   ["temp-sweep", "v(vref)", "v(vdes)", "v(vdd)"], least=1)
        if not abs(table["temp-sweep"][-1] - temp) < 1e-6:
            raise RuntimeError(f"the sweep at code {code} ended at {table['temp-sweep'][-1]} C, not {temp} C")
        check_supply(f"vdd_check = {table['v(vdd)'][-1]}")
        vref[code] = float(table["v(vref)"][-1])
        vdes = float(table["v(vdes)"][-1])
    return vref, vdes


def code_points(session, name, temp=None):
    """Vref and Vdes at every code, at temp or else at the temperature of the header."""
    temp = header_temp(session) if temp is None else temp
    # Below 27 C the power-up is made at temp itself, so each code is one point from its node
    # sets. Above it, the long rppd strings keep Newton from node sets taken at 125 C.
    states = CodeStates(session, name, temp if temp < ANCHOR_TEMP else ANCHOR_TEMP)
    vref, vdes = code_values(states, name, CODES, temp)
    return states, [vref[code] for code in CODES], vdes


def search_nearest(states, name, temp):
    """The code nearest Vdes, found as the trim procedure finds it: from code 8, one code at
    a time towards Vdes for as long as Vref comes no further from it.

    For a staircase that rises at every step, which the trim rows hold, this is the code
    that the whole staircase gives. Returns the code and the Vref of each code visited.
    """
    vref = {}
    vdes = None

    def at(code):
        nonlocal vdes
        if code not in vref:
            found, vdes = code_values(states, name, [code], temp, label=f"{name}{code}")
            vref.update(found)
        return vref[code]

    code = 8
    start = at(code)
    step = 1 if start < vdes else -1
    while 0 <= code + step < measure.CODES and abs(at(code + step) - vdes) <= abs(at(code) - vdes):
        code += step
    return measure.nearest_of(vref, vdes), vref


# TRIM

def trim(session):
    _, vref, vdes = code_points(session, "trim")
    emit({f"vref_code{code}": value for code, value in zip(CODES, vref)})
    emit(measure.trim_figures(vref, vdes=vdes))


# DRIFT

# Steps of 7 C up and 6.7 C down land on both ends. Against 1 C steps they read the box at
# most 0.012 ppm/C low over the 46 curves of a CI run, in a fifth of the time.
HOT_STEP_C = 7.0
COLD_STEP_C = 6.7


def temperature_curves(states, codes):
    """Vref from -40 to 125 C at each code, swept out from 27 C."""
    states.sweeps("curves", codes, f"""
set wr_vecnames
set wr_singlescale
dc temp {ANCHOR_TEMP:g} {TEMP_RANGE[1]:g} {HOT_STEP_C:g}
if $sim_status = 0
wrdata curve{{code}}_hot.txt v(vref)
dc temp {ANCHOR_TEMP:g} {TEMP_RANGE[0]:g} {-COLD_STEP_C:g}
if $sim_status = 0
echo "sweep_done_{{code}} = 1"
wrdata curve{{code}}_cold.txt v(vref)
end
end
""")
    curves = {}
    for code in codes:
        halves = [measure.read_table(states.session.folder / f"curve{code}_{side}.txt", ["temp-sweep", "v(vref)"])
                  for side in ("hot", "cold")]
        temps = np.concatenate([halves[0]["temp-sweep"], halves[1]["temp-sweep"][1:]])
        vref = np.concatenate([halves[0]["v(vref)"], halves[1]["v(vref)"][1:]])
        if not np.allclose([temps.min(), temps.max()], TEMP_RANGE, atol=1e-3):
            raise RuntimeError(f"the temperature sweep at code {code} ran from {temps.min()} to {temps.max()} C")
        curves[code] = (temps, vref)
    return curves


def drift(session):
    states = CodeStates(session, "search")
    code, _ = search_nearest(states, "search", ANCHOR_TEMP)
    curves = temperature_curves(states, sorted({code, 8}))
    emit({"trim_code": code, "drift_ppm": measure.box_drift_ppm(*curves[code]),
          "drift_untrimmed_ppm": measure.box_drift_ppm(*curves[8])})


# SUPPLY REJECTION

# At 20 points a decade the sweep read the least rejection at tt 0.17 dB too high.
PSRR_SWEEP_PER_DECADE = 50


def psrr(session):
    """Supply rejection swept from 1 Hz to 10 MHz, with its value at 1 Hz as the DC figure."""
    start, stop = measure.PSRR_BAND
    sweep = session.folder / "psrr.txt"
    sweep.unlink(missing_ok=True)
    log = operating_point(session, "psrr", 8, f"""
alter @vvdd[acmag] = 1
ac dec {PSRR_SWEEP_PER_DECADE} {start:g} {stop:g}
meas ac vref_db find vdb(vref) at={measure.PSRR_POINTS['psrr_db']:g}
set wr_vecnames
set wr_singlescale
wrdata psrr.txt vdb(vref)
""")
    figures = measure.psrr_sweep(*measure.read_psrr(sweep))
    dc = -measure.read_figures(log, ["vref_db"])["vref_db"]
    # meas prints seven digits
    if not abs(figures["psrr_db"] - dc) < 1e-3:
        raise ValueError(f"psrr.txt gives {figures['psrr_db']:.9g} dB at 1 Hz, the log {dc:.9g} dB")
    emit({**figures, "psrr_db": dc})


# NOISE

def noise(session):
    operating_point(session, "noise", 8, """
alter @vvdd[acmag] = 1
noise v(vref) vvdd dec 10 10 100k
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt onoise_spectrum
""")
    table = measure.read_table(session.folder / "noise.txt", ["frequency", "onoise_spectrum"])
    density = np.interp(np.log10(1e3), np.log10(table["frequency"]), table["onoise_spectrum"])
    emit({"vn_1k_uv": 1e6 * density})


# LOOP

def loop_circuit():
    """The top with a probe between the OTA output and the gates that it drives."""
    top = (BENCHES.parent / "ip" / "hantap.spice").read_text()
    top = renamed_top(top, "hantap_loop")
    top = replace_once(top, "XOTA VDD VSS TAP A VG IBIAS OUT1 RUN PDH hantap_ota", "XOTA VDD VSS TAP A DRIVE IBIAS OUT1 RUN PDH hantap_ota\n"
                       "VLOOP DRIVE VG DC 0 AC 0\nILOOP VSS DRIVE DC 0 AC 0")
    return inline_dut(top, "hantap_loop") + held_pins(8)


def loop(session):
    """Tian's two injections at VG give the loop gain with both sides loaded."""
    circuit = loop_circuit()
    control = "op\n" + SUPPLY_ECHO + tian_control("v.xdut.vloop", "i.xdut.iloop", "xdut.drive")
    log = session.settled("loop", circuit, control)
    check_supply(log)
    emit(loop_figures(log))


def tian_control(probe, injector, node, start="10", stop="100meg"):
    """Loop gain by Tian's method: probe is a 0 V source from node to the loaded side,
    injector a current source into node. Both start with no AC value."""
    return f"""
alter @{probe}[acmag] = 1
alter @{injector}[acmag] = 0
ac dec 20 {start} {stop}
let vx1 = v({node})
let ix1 = i({probe})
alter @{probe}[acmag] = 0
alter @{injector}[acmag] = 1
ac dec 20 {start} {stop}
let vx2 = v({node})
let ix2 = i({probe})
let gain = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at={start}
meas ac crossover_hz when gain_db=0
meas ac last_crossover_hz when gain_db=0 cross=last
meas ac phase_at_crossover find phase when gain_db=0
meas ac gain_at_180 find gain_db when phase=-180
"""


def loop_figures(log):
    """Phase and gain margins at the loop gain's one 0 dB crossing. A gain that crosses
    0 dB again would give its margin at the first crossing only, so it is refused."""
    values = measure.read_figures(log, ["dc_gain_db", "crossover_hz", "last_crossover_hz",
                                        "phase_at_crossover", "gain_at_180"])
    if abs(values["last_crossover_hz"] - values["crossover_hz"]) > 1e-3 * values["crossover_hz"]:
        raise ValueError(f"the loop gain crosses 0 dB at {values['crossover_hz']:.4g} Hz and again "
                         f"up to {values['last_crossover_hz']:.4g} Hz")
    return {"pm_deg": 180 + values["phase_at_crossover"], "crossover_hz": values["crossover_hz"],
            "gain_margin_db": -values["gain_at_180"], "loop_gain_db": values["dc_gain_db"]}


# START-UP

RAMP_US = 10
LATE_US = 100
# The zero-current state has the start-up latches released and RUN clear, as just after the
# hold lets go. Without them the operating point lands in no state at some corners and
# ngspice falls back to a transient operating point, which the benches refuse.
ZERO_STATE_LATCHES = "v(xdut.run)=0 v(xdut.xstart.hold)=0"
# The start-up runs take steps of up to 200 ns where the waveforms are quiet, and ngspice's
# truncation-error control shortens them at the edges. Against steps of at most 50 ns this
# halves the stepped run and moved its figures at tt by at most 0.16 us and 0.04% of Vref.
STARTUP_TMAX = "200n"
ZERO_STATE_US = 60
TAIL_US = 5
STARTUP_ORDERS = {
    # name: (VDDD PWL, run length in us)
    "together": (f"PWL(0 0 {RAMP_US}u {{vddd}})", 100),
    "absent": ("DC 0", 100),
    "late": (f"PWL(0 0 {LATE_US}u 0 {LATE_US + RAMP_US}u {{vddd}})", LATE_US + RAMP_US + 60),
}

# Every npn13G2 of the macro as collector and emitter nets, None for an emitter on VSS.
# Under a layout key a block's nets keep their names only where they are labelled in its
# top cell. The dummies of the core's array have their collectors open.
NPNS = {
    "q1": ("xdut.a", None),
    "q2": ("xdut.xcore.e2", None),
    "q3": ("xdut.xcore.n", None),
    "qa": ("xdut.xstart.ba", None),
    "qb": ("xdut.xstart.qc", "xdut.xstart.re"),    # XQB0..XQB7
}
NPN_TRACES = list(dict.fromkeys(f"v({node})" for pair in NPNS.values() for node in pair if node))

# The injector is read through 0 V sources at block pins in the bench's copy of the top,
# because the extraction of a drawn block renumbers the devices that a probe would name.
# Each source carries the current into its pin: VINJECTOR what the start-up circuit sinks
# from VG, and VCORE minus the core current of branch 1, which XMIRROR sources into A.
PROBES = {"VINJECTOR": ("XSTART", "VG"), "VCORE": ("XMIRROR", "A")}
INJECTOR = "i(v.xdut.vinjector)"
CORE = "i(v.xdut.vcore)"
STARTUP_TRACES = list(dict.fromkeys(
    ["v(vdd)", "v(vref)", "v(vdes)", "v(xdut.tap)", "v(xdut.a)", "v(xdut.vg)", "v(xdut.out1)", "i(vvdd)", "i(vvddd)",
     INJECTOR, CORE]
    + NPN_TRACES))


def collector_emitter(table):
    """Collector-emitter voltage of each npn13G2 of NPNS, by name."""
    return {name: table[f"v({collector})"] - (table[f"v({emitter})"] if emitter else 0.0)
            for name, (collector, emitter) in NPNS.items()}


def vce_worst(tables):
    """Largest collector-emitter voltage of each npn13G2 of NPNS over the whole of every table."""
    worst = {}
    for table in tables:
        for device, vce in collector_emitter(table).items():
            worst[device] = max(worst.get(device, -math.inf), float(np.max(vce)))
    if not worst:
        raise ValueError("no npn13G2 records")
    return worst


def subckt_pins(cell):
    """Pins of a block in the order of its schematic."""
    path = BENCHES.parent / "ip" / f"{cell}.spice"
    for line in joined_lines(path.read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.upper() for word in words[2:]]
    raise RuntimeError(f"{path} defines no subcircuit {cell}")


def series_source(top, instance, pin, source):
    """top with a 0 V source named source from the net on instance's pin to that pin, which
    moves to a net of its own, so that the source carries the current into the pin."""
    lines = top.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise RuntimeError(f"expected instance {instance} once in the top, found it {len(found)} times")
    words = lines[found[0]].split()
    nodes = [word for word in words[1:] if "=" not in word]
    pins = subckt_pins(nodes[-1])
    if len(nodes) - 1 != len(pins) or pin not in pins:
        raise RuntimeError(f"{instance} does not match the pins {' '.join(pins)} of {nodes[-1]}")
    position = 1 + pins.index(pin)
    net = words[position]
    words[position] = f"{instance}_{pin}"
    lines[found[0]] = " ".join(words) + f"\n{source} {net} {instance}_{pin} DC 0"
    return "\n".join(lines)


def probed_top():
    """The top with the injector's probes in series with the block pins of PROBES."""
    top = "\n".join(joined_lines((BENCHES.parent / "ip" / "hantap.spice").read_text()))
    top = renamed_top(top, "hantap_probed")
    for source, (instance, pin) in PROBES.items():
        top = series_source(top, instance, pin, source)
    return top


def startup_circuit(vddd_source, vdd_source=None):
    """Code 8 on pins that follow VDDD, and VDD ramped from zero unless vdd_source is given."""
    pins = replace_once(inline_dut(probed_top(), "hantap_probed"), "VVDDD vddd_pin 0 DC {vddd} PWL(0 0 10u {vddd})",
                        f"VVDDD vddd_pin 0 {vddd_source}")
    if vdd_source is not None:
        pins = replace_once(pins, "VVDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})", f"VVDD vdd 0 {vdd_source}")
    sources = ["VTRIM3 trim3_src vddd_pin 0"] + [f"VTRIM{bit} trim{bit}_src 0 0" for bit in range(3)]
    return pins + "\n".join(sources)


def startup_runs():
    """Name, circuit, analysis line, start of settling (s) and end of the VDD ramp (s) of each run."""
    for name, (vddd_source, length) in STARTUP_ORDERS.items():
        vdd_source = None
        if name == STEPPED_ORDER:
            vdd_source, length = stepped_vdd()
        yield (name, startup_circuit(vddd_source, vdd_source), f"tran {STEP} {length:g}u 0 {STARTUP_TMAX} uic",
               RAMP_US * 1e-6, RAMP_US * 1e-6)

    # The zero-current state: supplies up, VG at VDD so every core source is off, and the OTA
    # output device off. The .ic holds these nodes only during the operating point, so only
    # the start-up circuit can leave this state.
    circuit = startup_circuit("DC {vddd}", "DC {vdd}") + (f"\n.ic v(xdut.vg)={vdd():g} v(xdut.out1)={vdd():g} "
                                                          + ZERO_STATE_LATCHES)
    yield "zero_state", circuit, f"tran {STEP} {ZERO_STATE_US}u 0 {STARTUP_TMAX}", 0.0, None


def injector_figures(table):
    return measure.injector_run(table["time"], table[INJECTOR], -table[CORE], tail=TAIL_US * 1e-6,
                                least=INJECTION_LEAST_A, hold=INJECTION_HOLD_S)


def startup(session):
    runs = []
    injectors = {}
    extra = {}
    regulation = []
    records = []
    current = None
    steps = dips = None
    for name, circuit, analysis, start, ramp_end in startup_runs():
        control = f"""
set wr_vecnames
set wr_singlescale
{analysis}
wrdata {name}.txt {' '.join(STARTUP_TRACES)}
"""
        session.transient(f"startup_{name}", session.deck(f"start-up, {name}", circuit, control))
        table = measure.read_table(session.folder / f"{name}.txt", ["time"] + STARTUP_TRACES)
        vdes = measure.value_at(table["time"], table["v(vdes)"], table["time"][-1])
        records.append(table)
        if name == STEPPED_ORDER:
            steps = step_figures(table, vdes)
            dips = dip_figures(table, vdes)

            # Every power-up figure of the stepped order is read from its record up to the end
            # of the power-up, exactly as from a run that stops there. The largest VCE of each
            # device is read from the whole run.
            table = measure.up_to(table, STARTUP_ORDERS[STEPPED_ORDER][1] * 1e-6)

        time = table["time"]
        supply = -(table["i(vvdd)"] + table["i(vvddd)"])
        runs.append(measure.startup_run(time, table["v(vref)"], supply, vdes, start, tail=TAIL_US * 1e-6))
        injectors[name] = injector_figures(table)

        tail = time >= time[-1] - TAIL_US * 1e-6
        regulation.append(1e3 * float(np.max(np.abs(table["v(xdut.tap)"][tail] - table["v(xdut.a)"][tail]))))
        if name == "together":
            current = 1e6 * measure.tail_mean(time, supply, TAIL_US * 1e-6)
        if ramp_end is None:
            check_zero_state(time, table["v(xdut.vg)"])
        else:
            for label, at in (("mid_ramp", ramp_end / 2), ("ramp_end", ramp_end)):
                extra[f"vg_{label}_{name}_v"] = measure.value_at(time, table["v(xdut.vg)"], at)
                extra[f"out1_{label}_{name}_v"] = measure.value_at(time, table["v(xdut.out1)"], at)
        extra[f"vref_final_{name}_v"] = runs[-1]["final_v"]

    # Each dip's window counts as one more power-up
    figures = measure.startup_worst(runs + [dip["startup"] for dip in dips.values()])
    vce = vce_worst(records)
    emit({"settle_us": figures["settle_us"], "idd_ua": current, "loop_error_mv": max(regulation),
          "level_error_mv": figures["level_error_mv"], "idd_settled_min_ua": figures["idd_settled_min_ua"],
          "overshoot_pct": max(figures["overshoot_pct"], steps["step_10us"]["peak_pct"]),
          "vce_max_v": max(vce.values()), "line_step_pct": steps["line_step"]["departure_pct"],
          "step_10us_pct": steps["step_10us"]["departure_pct"]})
    emit({f"vce_{device}_v": value for device, value in vce.items()})
    emit(extra)
    for name, step in steps.items():
        emit({f"{name}_peak_pct": step["peak_pct"], f"{name}_dip_pct": step["dip_pct"],
              f"vref_before_{name}_v": step["level_v"]})
    for name, dip in dips.items():
        emit(dip_named(name, dip))
    for name, injector in injectors.items():
        emit({f"injector_peak_{name}_na": injector["peak_na"], f"injector_end_{name}_na": injector["end_na"]})
        if injector["injected"]:
            emit({f"release_fraction_{name}": injector["release_fraction"]})

    # Every power-up must be started by the injector. Where one was not, the release rows get
    # no figure and fail as not measured, while the other rows still judge the run.
    every = list(injectors.values()) + [dip["injector"] for dip in dips.values()]
    idle = [name for name, injector in injectors.items() if not injector["injected"]]
    if idle:
        print(f"no release fraction: the injector never reached {1e9 * INJECTION_LEAST_A:g} nA in the power-up "
              f"{', '.join(idle)}")
        emit({"injector_end_na": max(abs(injector["end_na"]) for injector in every)})
    else:
        emit(measure.injector_worst(every))


def dip_named(name, dip):
    """A dip's figures under its own name; one without injection has no release fraction."""
    run, injector = dip["startup"], dip["injector"]
    named = {"bottom_v": dip["bottom_v"], "vref_before_v": dip["vref_before_v"], "vref_bottom_v": dip["vref_bottom_v"],
             "settle_us": run["settle_us"], "final_v": run["final_v"], "level_error_mv": run["level_error_mv"],
             "overshoot_pct": run["overshoot_pct"], "idd_ua": run["idd_ua"], "injected": injector["injected"],
             "injector_peak_na": injector["peak_na"], "injector_end_na": injector["end_na"]}
    if injector["injected"]:
        named["release_fraction"] = injector["release_fraction"]
    return {f"{name}_{key}": value for key, value in named.items()}


def check_zero_state(time, vg):
    """The zero-state run must begin with VG at VDD, or it tests nothing."""
    expected = vdd()
    seen = float(vg[0])
    if not abs(seen - expected) < 0.01:
        raise RuntimeError(f"the zero-state run begins with VG at {seen} V, not at VDD {expected} V")


# SUPPLY STEPS
# The order "together" goes on after its power-up with in-range supply steps in the same
# transient: VDD moves to 3.6 V, then steps to 3.0 V and back with 10 us edges, and again
# with 1 us edges.
STEPPED_ORDER = "together"
STEP_HIGH_V = 3.6
STEP_LOW_V = 3.0
STEP_TO_HIGH_US = 10    # edge from the corner's VDD to 3.6 V
STEP_LOW_US = 20
STEP_SETTLE_US = 30
STEP_LEVEL_US = 5       # span of the Vref level before a step
STEP_EDGES_US = {"step_10us": 10, "line_step": 1}
SUPPLY_TOLERANCE_V = 1e-3


def supply_steps():
    """VDD points (us, V) after the power-up, and the start, bottom, end of the bottom, top and
    end of settling of each step, in us."""
    at = STARTUP_ORDERS[STEPPED_ORDER][1] + STEP_TO_HIGH_US
    points = [(at, STEP_HIGH_V)]
    at += STEP_SETTLE_US
    steps = {}
    for name, edge in STEP_EDGES_US.items():
        times = (at, at + edge, at + edge + STEP_LOW_US, at + 2 * edge + STEP_LOW_US)
        points += [(times[0], STEP_HIGH_V), (times[1], STEP_LOW_V), (times[2], STEP_LOW_V), (times[3], STEP_HIGH_V)]
        at = times[3] + STEP_SETTLE_US
        steps[name] = times + (at,)
    return points, steps


def stepped_vdd():
    """The VDD source of the stepped order, and the end of its run in us."""
    points, _ = supply_steps()
    length = STARTUP_ORDERS[STEPPED_ORDER][1]
    after = " ".join(f"{at:g}u {level:g}" for at, level in points + dip_points())
    end = max(dip[-1] for dip in dip_schedule().values())
    return f"DC {{vdd}} PWL(0 0 {RAMP_US}u {{vdd}} {length}u {{vdd}} {after})", end


def supply_events():
    """(us, V) where the record of the stepped order must show VDD."""
    points, steps = supply_steps()
    events = [points[0]]
    for start, bottom, bottom_end, top, end in steps.values():
        events += [(start, STEP_HIGH_V), (bottom, STEP_LOW_V), (bottom_end, STEP_LOW_V), (top, STEP_HIGH_V),
                   (end, STEP_HIGH_V)]
    level = vdd()
    events.append(dip_points()[1])
    bottoms = dip_bottoms()
    for name, (start, bottom, bottom_end, top, end) in dip_schedule().items():
        events += [(start, level), (bottom, bottoms[name]), (bottom_end, bottoms[name]), (top, level), (end, level)]
    return events


def check_supply_steps(time, supply):
    """VDD reaches each level of the steps and dips on time, and stays within 3.0 to 3.6 V
    from the end of its ramp to the first dip."""
    for at, expected in supply_events():
        seen = measure.value_at(time, supply, at * 1e-6)
        if not abs(seen - expected) <= SUPPLY_TOLERANCE_V:
            raise RuntimeError(f"the stepped run has VDD at {seen:.4g} V at {at:g} us, not {expected:g} V")
    first_dip = min(dip[0] for dip in dip_schedule().values())
    time = np.asarray(time)
    inside = (time >= RAMP_US * 1e-6) & (time <= first_dip * 1e-6)
    low, high = float(np.min(supply[inside])), float(np.max(supply[inside]))
    if low < STEP_LOW_V - SUPPLY_TOLERANCE_V or high > STEP_HIGH_V + SUPPLY_TOLERANCE_V:
        raise RuntimeError(f"the stepped run has VDD from {low:.4g} to {high:.4g} V between its ramp and its "
                           f"first dip, outside {STEP_LOW_V:g} to {STEP_HIGH_V:g} V")


def step_figures(table, vdes):
    """Vref's departures on the supply steps of the stepped order."""
    time = table["time"]
    check_supply_steps(time, table["v(vdd)"])
    _, steps = supply_steps()
    return {name: measure.line_step(time, table["v(vref)"], start * 1e-6, end * 1e-6, vdes,
                                    before=STEP_LEVEL_US * 1e-6)
            for name, (start, *_, end) in steps.items()}


# SUPPLY DIPS
# After its last step the stepped order returns to the corner's VDD and dips six times in
# the same transient. Each dip falls in 1 us, stays 20 us at its bottom, returns in 10 or
# 1 us and is then left 60 us, longer than the start-up row's 50 us, so that a return that
# never settles fails that row. Each window is judged as a power-up from the end of its
# return.
DIP_RETURN_US = 10      # edge from 3.6 V back to the corner's VDD
DIP_SETTLE_US = 30
DIP_FALL_US = 1
DIP_BOTTOM_US = 20
DIP_WINDOW_US = 60
DIP_KINDS = ("0v5", "dropout", "rearm")
DIP_EDGES_US = (10, 1)
DIP_FLOOR_V = 0.5
DROPOUT_FALL = 0.01     # of Vref's level, at the end of a dip below the dropout
WORKING_MV = 60         # Vref this near Vdes before a dip shows a running core, as in measure.startup_run
INJECTION_LEAST_A = 100e-9
# The hold re-arming or letting go switches VG within nanoseconds, and the current through
# the injector's probe then spikes. The injector's peak and release must each last this long.
INJECTION_HOLD_S = 100e-9

# Bottoms of the dips just below the core's dropout and just above the level at which the
# hold re-arms, by corner: 40 mV either side of what the levels bench printed for each
# (make levels). Where the hold re-arms above the dropout, both levels are the re-arm level.
DIP_BOTTOMS_V = {
    # corner: (below the dropout, above the re-arm level)
    "tt": (1.42, 1.50),
    "slow": (1.54, 1.62),
    "fast": (1.37, 1.36),
    "slow_cold_high": (1.54, 1.62),
    "fast_hot_low": (1.37, 1.36),
    "ss_bcs_cold": (1.58, 1.66),
    "ss_bcs_hot": (1.49, 1.57),
    "ff_wcs_cold": (1.33, 1.41),
    "ff_wcs_hot": (1.37, 1.29),
}


def dip_bottoms():
    """Each dip's bottom by name, at the corner that signoff runs."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in DIP_BOTTOMS_V:
        raise RuntimeError(f"no dip bottoms for corner '{corner}' in DIP_BOTTOMS_V, which holds "
                           f"{', '.join(DIP_BOTTOMS_V)}")
    dropout, rearm = DIP_BOTTOMS_V[corner]
    levels = {"0v5": DIP_FLOOR_V, "dropout": dropout, "rearm": rearm}
    return {f"dip_{kind}_{edge}us": levels[kind] for kind in DIP_KINDS for edge in DIP_EDGES_US}


def dip_schedule():
    """Start, bottom, end of the bottom, top and end of the window of each dip, in us, by name."""
    _, steps = supply_steps()
    at = max(step[-1] for step in steps.values()) + DIP_RETURN_US + DIP_SETTLE_US
    dips = {}
    for kind in DIP_KINDS:
        for edge in DIP_EDGES_US:
            bottom_end = at + DIP_FALL_US + DIP_BOTTOM_US
            times = (at, at + DIP_FALL_US, bottom_end, bottom_end + edge)
            at = times[3] + DIP_WINDOW_US
            dips[f"dip_{kind}_{edge}us"] = times + (at,)
    return dips


def dip_points():
    """VDD points (us, V) from the end of the steps to the top of the last dip."""
    _, steps = supply_steps()
    level = vdd()
    steps_end = max(step[-1] for step in steps.values())
    points = [(steps_end, STEP_HIGH_V), (steps_end + DIP_RETURN_US, level)]
    bottoms = dip_bottoms()
    for name, (start, bottom, bottom_end, top, _) in dip_schedule().items():
        points += [(start, level), (bottom, bottoms[name]), (bottom_end, bottoms[name]), (top, level)]
    return points


def dip_figures(table, vdes):
    """Each dip's power-up figures and injector figures over its window, with its bottom, and
    Vref's level before it and at the end of its bottom.

    A dip meant to fall below the core's dropout must leave Vref more than DROPOUT_FALL
    below its level before the dip at the end of its bottom, or it tests less than it claims.
    This is checked where the core runs before the dip. A dead core fails the level and
    settling rows in every window.
    """
    time, vref = table["time"], table["v(vref)"]
    bottoms = dip_bottoms()
    dips = {}
    for name, (start, _, bottom_end, top, end) in dip_schedule().items():
        before = measure.mean_of(*measure.between(*measure.record(time, vref), (start - STEP_LEVEL_US) * 1e-6,
                                                  start * 1e-6))
        at_bottom = measure.value_at(time, vref, bottom_end * 1e-6)
        running = 1e3 * abs(before - vdes) <= WORKING_MV
        if name.startswith("dip_dropout_") and running and not at_bottom < (1 - DROPOUT_FALL) * before:
            raise RuntimeError(f"{name} to {bottoms[name]:g} V leaves Vref at {at_bottom:.4f} V against "
                               f"{before:.4f} V before it, so it is not below the core's dropout at corner "
                               f"{os.environ.get('SIGNOFF_CORNER')}; its bottom in DIP_BOTTOMS_V must be lower")
        cut = measure.window(table, start * 1e-6, end * 1e-6)
        supply = -(cut["i(vvdd)"] + cut["i(vvddd)"])
        dips[name] = {
            "bottom_v": bottoms[name], "vref_before_v": before, "vref_bottom_v": at_bottom,
            "startup": measure.startup_run(cut["time"], cut["v(vref)"], supply, vdes, top * 1e-6,
                                           tail=TAIL_US * 1e-6),
            "injector": injector_figures(measure.window(table, bottom_end * 1e-6, end * 1e-6))}
    return dips


# SUPPLY LEVELS
# A slow fall of VDD after the power-up and a slow rise back, read at the pins: the dropout
# where Vref leaves 1% of its level, the re-arm where the hold takes VG to VDD, and the
# release where the injector pulls VG down again.
LEVELS_SETTLE_US = 40
LEVELS_SWEEP_US = 300
LEVELS_LOW_V = 0.5
LEVELS_LOW_US = 20
HELD_V = 0.15           # VG this near VDD is held
RELEASED_V = 0.3        # VG this far below VDD is driven


def levels(session):
    rise_start = LEVELS_SETTLE_US + LEVELS_SWEEP_US + LEVELS_LOW_US
    stop = rise_start + LEVELS_SWEEP_US
    source = (f"DC {{vdd}} PWL(0 0 {RAMP_US}u {{vdd}} {LEVELS_SETTLE_US}u {{vdd}} "
              f"{LEVELS_SETTLE_US + LEVELS_SWEEP_US}u {LEVELS_LOW_V:g} {rise_start}u {LEVELS_LOW_V:g} {stop}u {{vdd}})")
    circuit = startup_circuit(f"PWL(0 0 {RAMP_US}u {{vddd}})", source)
    control = f"""
set wr_vecnames
set wr_singlescale
tran {STEP} {stop}u 0 {STARTUP_TMAX} uic
wrdata levels.txt v(vdd) v(vref) v(xdut.vg)
"""
    session.transient("levels", session.deck("supply levels", circuit, control))
    table = measure.read_table(session.folder / "levels.txt", ["time", "v(vdd)", "v(vref)", "v(xdut.vg)"])
    emit(level_figures(table, LEVELS_SETTLE_US * 1e-6, rise_start * 1e-6))


def level_figures(table, fall_start, rise_start):
    """Dropout, re-arm and release levels of VDD from a record that falls from fall_start and
    rises from rise_start."""
    time, supply, vref, gate = (np.asarray(table[name], dtype=float)
                                for name in ("time", "v(vdd)", "v(vref)", "v(xdut.vg)"))
    level = measure.mean_of(*measure.between(time, vref, fall_start - STEP_LEVEL_US * 1e-6, fall_start))
    falling = (time > fall_start) & (time < rise_start)
    rising = time > rise_start
    found = {}
    for name, where in (("dropout_v", falling & (vref < (1 - DROPOUT_FALL) * level)),
                        ("rearm_v", falling & (supply - gate < HELD_V)),
                        ("release_v", rising & (supply - gate > RELEASED_V) & (supply > 1.0))):
        index = np.flatnonzero(where)
        if index.size == 0:
            raise RuntimeError(f"the levels run never shows its {name[:-2]}")
        found[name] = float(supply[index[0]])
    return found


# FLIP

STEP_WINDOW_MV = (3.5, 9.5)
RETURN_MV = 0.5


def flip(session):
    """Every level shifter flips against its power-up skew (codes 8, 7, 8)."""
    codes = [8, 7, 8]
    circuit = code_walk(codes, FIRST_US, WINDOW_US)
    stop = FIRST_US + (len(codes) - 1) * WINDOW_US
    samples = sample_times(len(codes))
    measures = "\n".join(f"meas tran vref_step{index} find v(vref) at={at:g}u" for index, at in enumerate(samples))
    log = session.transient("flip", session.deck("flip", circuit, f"""
tran {STEP} {stop}u uic
{measures}
meas tran vdd_check find v(vdd) at={stop}u
"""))
    check_supply(log)
    values = measure.read_figures(log, [f"vref_step{index}" for index in range(len(codes))])
    emit(flip_figures([values[f"vref_step{index}"] for index in range(len(codes))]))


def flip_figures(vref):
    """Vref at codes 8, 7 and 8: the step down must be one LSB and the return exact."""
    down = 1e3 * (vref[0] - vref[1])
    back = 1e3 * abs(vref[2] - vref[0])
    flipped = STEP_WINDOW_MV[0] <= down <= STEP_WINDOW_MV[1] and back < RETURN_MV
    return {"step_down_mv": down, "return_mv": back, "flipped": float(flipped)}


# WALK
# The trim procedure as a tester runs it, with hantap_trim simulated by Icarus inside ngspice.
# A search steps the test port through the codes after a reset with a blank fuse word, and a
# second run loads the fuse word of the code nearest Vdes after a reset.

COSIM_TOP = "hantap_trim_cosim"
COSIM_SOURCES = (BENCHES / "walk" / "hantap_trim_cosim.sv", BENCHES.parent / "rtl" / "hantap_trim.sv")
LOGIC_INPUTS = (["clk", "rst_n"] + [f"fuse{bit}" for bit in range(5, -1, -1)] + ["test_en"]
                + [f"test_code{bit}" for bit in range(3, -1, -1)])
LOGIC_OUTPUTS = ["fuse_error", "trim3", "trim2", "trim1", "trim0"]
CLOCK_US = 1             # rising edges on whole microseconds
RELEASE_US = 20          # reset release of the search, after the supplies settle
TEST_US = FIRST_US - WINDOW_US  # first test code of the search, after the power-up at code 8
LOAD_CLOCKS = 4          # reset release to trim: two release flops, the fuse load, the trim register
BLANK_FUSE = 0
LOGIC_TRACES = "v(vref) v(vdes) v(trim3) v(trim2) v(trim1) v(trim0) v(fuse_error)"
LEVEL_MARGIN = 0.1       # of VDDD, for reading a pin as 0 or 1

# XSPICE devices make ngspice lower trtol from 7 to 1 for the whole circuit. Set it back, so
# that the analog part is stepped as in the other benches.
XTRTOL = "set xtrtol=7"
# Icarus can't step back in time. Its outputs are delayed by more than the longest time step,
# so that ngspice never has to cut back a step that Icarus has already run past.
LOGIC_DELAY = "100n"
COSIM_ERRORS = re.compile(r"^.*(mismatched XSPICE/co-simulator|Unable to open input file|not read successfully"
                          r"|cannot open file|Icarus shim failed|Top module has no ports).*$", re.M | re.I)


def fuse_word(code):
    """The fuse word {valid, parity, code} that loads code, with even parity over the code bits."""
    return 1 << 5 | (sum(bits(code)) % 2) << 4 | code


def logic_vectors(changes, stop_us, fuse=BLANK_FUSE):
    """d_source rows for the inputs of hantap_trim: a free-running clock, reset asserted and
    the fuse word from the start, and the changes.

    changes maps a time in us to the inputs that it sets (rst_n, fuse, test_en, test_code).
    Each change must fall on a falling clock edge, so that the next rising edge takes it.
    """
    half = CLOCK_US / 2
    by_index = {}
    for at, inputs in changes.items():
        index = round(at / half)
        if abs(index * half - at) > 1e-9 or index % 2 == 0:
            raise RuntimeError(f"an input change at {at} us is not on a falling clock edge")
        by_index[index] = inputs
    state = {"rst_n": 0, "fuse": fuse, "test_en": 0, "test_code": 0}
    rows = ["* time " + " ".join(LOGIC_INPUTS)]
    for index in range(round(stop_us / half) + 1):
        state.update(by_index.pop(index, {}))
        levels = ([int(index > 0 and index % 2 == 0), state["rst_n"]]
                  + [(state["fuse"] >> bit) & 1 for bit in range(5, -1, -1)] + [state["test_en"]]
                  + [(state["test_code"] >> bit) & 1 for bit in range(3, -1, -1)])
        rows.append(f"{index * half:g}e-6 " + " ".join(f"{level}s" for level in levels))
    if by_index:
        raise RuntimeError(f"input changes after the end of the run at {stop_us} us")
    return "\n".join(rows) + "\n"


def logic_circuit(vectors, high):
    """dut.inc with hantap_trim on the TRIM pins, fed from the vector file vectors."""
    outputs = [f"{name}_q" for name in LOGIC_OUTPUTS]
    pins = [f"{name}_src" for name in LOGIC_OUTPUTS[1:]]
    return dut(f"""
ALOGIC_INPUTS [{' '.join(LOGIC_INPUTS)}] logic_inputs
.model logic_inputs d_source input_file="{vectors}"
ALOGIC [{' '.join(LOGIC_INPUTS)}] [{' '.join(outputs)}] hantap_trim_logic
.model hantap_trim_logic d_cosim simulation="ivlng" sim_args=["{COSIM_TOP}.vvp"] delay={LOGIC_DELAY}
ALOGIC_PINS [{' '.join(outputs[1:])} {outputs[0]}] [{' '.join(pins)} fuse_error] logic_pins
* Edges of 1 ns, as from a small standard-cell driver
.model logic_pins dac_bridge out_low=0 out_high={high:g} t_rise=1n t_fall=1n
RFUSE_ERROR fuse_error 0 1meg
""")


def compile_logic(folder):
    """Compile the d_cosim wrapper and hantap_trim for Icarus into the run folder."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on the PATH")
    target = Path(folder) / f"{COSIM_TOP}.vvp"
    target.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", COSIM_TOP, "-o", str(target)]
                            + [str(source) for source in COSIM_SOURCES], capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"iverilog failed with exit {result.returncode} (see {Path(folder) / 'iverilog.log'})")


def cosim_failure(log):
    found = COSIM_ERRORS.search(log)
    return found.group(0).strip() if found else None


def logic_level(volts, high):
    """0 or 1 for a pin within LEVEL_MARGIN of a rail, None between."""
    if abs(volts) <= LEVEL_MARGIN * high:
        return 0
    if abs(volts - high) <= LEVEL_MARGIN * high:
        return 1
    return None


def pin_code(levels, high):
    """The code on trim[3:0] from its pin voltages, bit 0 first; -1 when a pin is between levels."""
    read = [logic_level(volts, high) for volts in levels]
    if None in read:
        return -1
    return sum(level << bit for bit, level in enumerate(read))


def logic_measures(label, at_us):
    lines = [f"meas tran trim{bit}_{label} find v(trim{bit}) at={at_us:g}u" for bit in range(4)]
    return lines + [f"meas tran fuse_error_{label} find v(fuse_error) at={at_us:g}u"]


def read_logic(log, label):
    """Code on the pins and fuse_error (-1 between levels) at a sample."""
    names = [f"trim{bit}_{label}" for bit in range(4)] + [f"fuse_error_{label}"]
    values = measure.read_figures(log, names)
    high = vddd()
    flag = logic_level(values[f"fuse_error_{label}"], high)
    return pin_code([values[f"trim{bit}_{label}"] for bit in range(4)], high), -1 if flag is None else flag


def walk_codes(session, name, once, temp=None):
    """Every code, stepped up through the pins after a power-up, each window read by once.

    At -40 C ngspice sometimes stops within 100 ns of a code edge with a too-small
    timestep while every node is quiet. A walk that stops is started again with a
    power-up at the first code that it did not reach, and with the next print step,
    so each code is still read after its own edge or power-up.
    """
    values = {}
    vdes = None
    misses = 0
    for attempt in range(measure.CODES * len(TRAN_STEPS)):
        codes = [code for code in CODES if code not in values]
        if not codes:
            break
        step = TRAN_STEPS[attempt % len(TRAN_STEPS)]
        found, walk_vdes, failure = once(session, f"{name}_{attempt}", codes, temp, step)
        if failure and failure != TIMESTEP:
            raise RuntimeError(f"walk {name} failed: {failure}")
        if not found:
            misses += 1
            if misses == len(TRAN_STEPS):
                raise RuntimeError(f"walk {name} read no code from {codes[0]} on at any print step")
            continue
        misses = 0
        values.update(found)
        vdes = walk_vdes if vdes is None else vdes
    if len(values) != measure.CODES:
        raise RuntimeError(f"walk {name} read only codes {sorted(values)}")
    return [values[code] for code in CODES], vdes


def read_walk(log, codes, read_code):
    """Vdes and the codes of a walk read in order up to the first miss, each by read_code.

    A run that stopped early leaves its last measures unprinted, so a miss ends the walk
    there and the caller starts again from that code.
    """
    found = {}
    try:
        check_supply(log)
        vdes = measure.read_figures(log, ["vdes_v"])["vdes_v"]
    except ValueError:
        return found, None
    for code in codes:
        try:
            found[code] = read_code(code)
        except ValueError:
            break
    return found, vdes


def logic_walk_once(session, name, codes, temp, step):
    """One search through the test port, with codes[0] set from TEST_US on.

    Returns the codes read in order up to the first miss, each with its
    Vref, the code seen on the pins and fuse_error.
    """
    stop = FIRST_US + (len(codes) - 1) * WINDOW_US
    samples = sample_times(len(codes))
    half = CLOCK_US / 2
    changes = {RELEASE_US - half: {"rst_n": 1}, TEST_US - half: {"test_en": 1, "test_code": codes[0]}}
    for index, code in enumerate(codes[1:]):
        changes[FIRST_US + index * WINDOW_US - half] = {"test_code": code}
    (session.folder / f"{name}.vec").write_text(logic_vectors(changes, stop))

    measures = []
    for code, at in zip(codes, samples):
        measures += [f"meas tran vref_code{code} find v(vref) at={at:g}u"] + logic_measures(f"code{code}", at)
    control = with_temp(f"""
{XTRTOL}
set wr_vecnames
set wr_singlescale
tran {step} {stop}u 0 {step} uic
wrdata {name}.txt {LOGIC_TRACES}
meas tran vdes_v find v(vdes) at={samples[0]:g}u
meas tran vdd_check find v(vdd) at={samples[0]:g}u
{chr(10).join(measures)}
""", temp)
    circuit = logic_circuit(f"{name}.vec", vddd())
    log, failure = session.attempt(name, session.deck(name, circuit, control))
    if failure and TIMESTEP in log:
        failure = TIMESTEP
    failure = cosim_failure(log) or failure

    def read_window(code):
        vref = measure.read_figures(log, [f"vref_code{code}"])[f"vref_code{code}"]
        pins, flag = read_logic(log, f"code{code}")
        return {"vref": vref, "pins": pins, "fuse_error": flag}

    found, vdes = read_walk(log, codes, read_window)
    return found, vdes, failure


def walk(session):
    """Search through the test port, then load the fuse word of the code nearest Vdes."""
    compile_logic(session.folder)

    # Search
    windows, vdes = walk_codes(session, "walk_search", logic_walk_once, temp=27)
    code, _ = measure.nearest_code([window["vref"] for window in windows], vdes)
    search_mismatch = sum(window["pins"] != searched for searched, window in zip(CODES, windows))
    blank_flagged = all(window["fuse_error"] == 1 for window in windows)

    # Apply: the reset release lets the code reach the pins at FIRST_US.
    stop = FIRST_US + WINDOW_US
    at = stop - SAMPLE_BEFORE_US
    release = FIRST_US - (LOAD_CLOCKS - 0.5) * CLOCK_US
    vectors = logic_vectors({release: {"rst_n": 1}}, stop, fuse=fuse_word(code))
    (session.folder / "walk_apply.vec").write_text(vectors)
    measures = "\n".join(logic_measures("trimmed", at))
    log = session.transient("walk_apply", session.deck("walk, chosen code", logic_circuit("walk_apply.vec", vddd()),
                                                       with_temp(f"""
{XTRTOL}
set wr_vecnames
set wr_singlescale
tran {STEP} {stop}u 0 {STEP} uic
wrdata walk_apply.txt {LOGIC_TRACES}
meas tran vref_trimmed find v(vref) at={at:g}u
meas tran vdes_v find v(vdes) at={stop}u
meas tran vdd_check find v(vdd) at={stop}u
{measures}
""", 27)))
    failure = cosim_failure(log)
    if failure:
        raise RuntimeError(f"the apply run's co-simulation failed: {failure}")
    check_supply(log)
    values = measure.read_figures(log, ["vref_trimmed", "vdes_v"])
    pins, fuse_error = read_logic(log, "trimmed")
    emit({"trim_code": code, "vref_trimmed_v": values["vref_trimmed"],
          "trim_error_mv": 1e3 * abs(values["vref_trimmed"] - values["vdes_v"]),
          "pin_code": pins, "fuse_error": fuse_error, "code_mismatch": float(pins != code),
          "search_mismatch": search_mismatch, "blank_flagged": float(blank_flagged)})


BENCHES_BY_NAME = {"vref8": vref8, "trim": trim, "drift": drift, "psrr": psrr, "noise": noise, "loop": loop,
                   "startup": startup, "flip": flip, "walk": walk, "levels": levels}


def npn_vce(folder, runs):
    """Largest collector-emitter voltage of each npn13G2 over the records npn_RUN.txt that a
    plain deck wrote, and of any."""
    worst = vce_worst(measure.read_table(Path(folder) / f"npn_{run}.txt", ["time"] + NPN_TRACES) for run in runs)
    emit({f"vce_{device}_v": vce for device, vce in worst.items()})
    emit({"vce_max_v": max(worst.values())})


def main(argv=None):
    parser = argparse.ArgumentParser(description="A bench of the whole circuit, run by signoff.")
    parser.add_argument("bench", choices=sorted(BENCHES_BY_NAME) + ["npn_vce"])
    parser.add_argument("runs", nargs="*", help="npn_vce: the runs whose npn_RUN.txt to read")
    args = parser.parse_args(argv)
    try:
        if args.bench == "npn_vce":
            npn_vce(os.environ.get("SIGNOFF_DIR", "."), args.runs)
        else:
            BENCHES_BY_NAME[args.bench](Session())
    except (RuntimeError, ValueError) as error:
        sys.exit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
