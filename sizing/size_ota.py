#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hantap.gmid import size  # noqa: E402

IBIAS = 1.0e-6
PAIR = 0.5e-6
CASCODE = 0.3e-6
SINK = PAIR + CASCODE
PBIAS = 0.5e-6
SINK_REFERENCE = 1.0e-6
CASCODE_BIAS = 0.25e-6
CASCODE_REFERENCE = 0.64e-6    # stiff enough that the cascode gates hold while their sources swing at start-up
TAIL_REFERENCE = 0.25e-6
OUTPUT = 2.0e-6
LOOP_GAIN_FACTOR = 0.43     # gm_p*Rk of the replica load
CROSSOVER = 200e3
CMIM_DENSITY = 1.5e-15      # F/um2
CC_NETLIST = 4.0e-12

# Stacks in units of L = 8 um. The sinks and their copies are drawn as four devices of
# L = 16 um, which is eight units.
STACK_SINK = 8
STACK_MIRROR = 2
STACK_CASCODE_BIAS = 4


def stacked(kind, gm_id, current, count):
    """Width of each device in a series stack that runs like one device of L = 8*count um."""
    point = size(kind, gm_id, current, 8.0)
    return point, point.width_um * count


def main():
    rows = []

    # BIAS INPUT
    bias = size("nmos", 10, IBIAS, 4.0)
    rows.append(("MNB", bias.width_um, 4.0, 1, bias))
    rows.append(("MNP", bias.width_um * PBIAS / IBIAS, 4.0, 1, bias))
    pbias = size("pmos", 5, PBIAS, 4.0)
    for name, current in (("MPB", PBIAS), ("MPS", SINK_REFERENCE), ("MPK", CASCODE_BIAS)):
        rows.append((name, pbias.width_um * current / PBIAS, 4.0, 1, pbias))

    # SINKS, THEIR REFERENCE AND THEIR COPIES
    sink, width = stacked("nmos", 7.5, SINK, STACK_SINK)
    for name, current in (("MNS", SINK), ("MNR", SINK_REFERENCE), ("MNQ", CASCODE_REFERENCE),
                          ("MNT", TAIL_REFERENCE)):
        rows.append((name, width * current / SINK, 16.0, STACK_SINK // 2, sink))

    # CASCODE BIASES AND TAIL
    cascode_bias, width = stacked("nmos", 4, CASCODE_BIAS, STACK_CASCODE_BIAS)
    rows.append(("MNK", width, 8.0, STACK_CASCODE_BIAS, cascode_bias))
    cascode_reference, width = stacked("pmos", 3.5, CASCODE_REFERENCE, 2)
    rows.append(("MPQ", width, 16.0, 1, cascode_reference))
    tail = size("pmos", 7, TAIL_REFERENCE, 4.0)
    rows.append(("MPTD", tail.width_um, 4.0, 1, tail))
    rows.append(("MPT", tail.width_um * 2 * PAIR / TAIL_REFERENCE, 4.0, 1, tail))

    # INPUT PAIR AND CASCODES
    pair = size("pmos", 20, PAIR, 8.0)
    rows.append(("MP1 MP2", pair.width_um, 8.0, 1, pair))
    ncascode = size("nmos", 20, CASCODE, 4.0)
    rows.append(("MNC", ncascode.width_um, 4.0, 1, ncascode))
    pcascode = size("pmos", 12, CASCODE, 8.0)
    rows.append(("MPC", pcascode.width_um, 8.0, 1, pcascode))
    mirror, width = stacked("pmos", 8, CASCODE, STACK_MIRROR)
    rows.append(("MPM", width, 8.0, STACK_MIRROR, mirror))

    # OUTPUT STAGE
    stage = size("pmos", 10, OUTPUT, 1.0)
    rows.append(("MPO", stage.width_um, 1.0, 1, stage))
    load = size("nmos", 16, OUTPUT, 4.0)
    rows.append(("MNL", load.width_um, 4.0, 1, load))

    print(f"{'device':8} {'W/um':>7} {'L/um':>5} {'stack':>5} {'gm/ID':>6} {'VGS/V':>6} {'vdsat/V':>7}")
    for name, width, length, count, point in rows:
        print(f"{name:8} {width:7.2f} {length:5.1f} {count:5d} {point.gm_id:6.1f} {point.vgs:6.3f} {point.vdsat:7.3f}")

    # COMPENSATION
    # The PMOS output stage gives the full Miller gain, so the crossover is the loop factor
    # times gm1/Cc. The netlist rounds Cc up for the lag of the core's string.
    unity = CROSSOVER / LOOP_GAIN_FACTOR
    cc_ideal = pair.gm / (2 * math.pi * unity)
    print(f"\ngm1 {pair.gm * 1e6:.1f} uS, Cc from gm1/Cc {cc_ideal * 1e12:.2f} pF, "
          f"netlist {CC_NETLIST * 1e12:.1f} pF (cap_cmim w=l={math.sqrt(CC_NETLIST / CMIM_DENSITY):.1f} um)")
    print(f"gm2 {stage.gm * 1e6:.1f} uS, RZ 100 kOhm (rppd w=0.5 um l=192 um) is {100e3 * stage.gm:.1f}/gm2")

    # RANDOM OFFSET
    # Mismatch coefficients of the kit: 7 mV um (nmos) and 4.5 mV um (pmos) per device.
    area_pair = pair.width_um * 8.0
    area_sink = (sink.width_um * STACK_SINK) * 8.0 * STACK_SINK
    area_mirror = STACK_MIRROR * (mirror.width_um * STACK_MIRROR) * 8.0
    parts = {
        "pair": math.sqrt(2) * 4.5 / math.sqrt(area_pair),
        "sinks": math.sqrt(2) * 7.0 / math.sqrt(area_sink) * sink.gm / pair.gm,
        "mirror": math.sqrt(2) * 4.5 / math.sqrt(area_mirror) * mirror.gm / pair.gm,
    }
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    shares = ", ".join(f"{name} {value:.2f}" for name, value in parts.items())
    print(f"offset sigma {total:.2f} mV ({shares})")


if __name__ == "__main__":
    main()
