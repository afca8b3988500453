import os
import re
import subprocess
from pathlib import Path

from hantap.measure import parse_number, read_figures

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
POWER_UP_US = 80
TIMESTEP = "Timestep too small"
TRAN_STEPS = ("50n", "40n", "30n")
STEP = "@STEP@"
SAME_STATE_V = 5e-3                 # operating point against the end of its power-up
# Static runs switch off ngspice's fallbacks (op, gmin and source stepping, transient op), so
# that every point is found by Newton, the first from its node sets and the next from the
# point before. Such a run either stays near its node sets or fails. A reltol of 1e-6 there
# settles Vref to microvolts, where 1e-4 leaves up to 0.1 mV that depends on the start.
NEWTON_ONLY = ("optran 0 0 0 0 10u 0", "option itl2=200 reltol=1e-6")
KIT_INTERNAL = {"dt", "t", "s1", "1"}
# When Newton, gmin and source stepping all fail, ngspice falls back to a transient
# operating point, which can settle in another state of the core. Such a run fails.
ERRORS = re.compile(r"^(Error|.*simulation\(s\) aborted|.*Timestep too small|.*singular matrix"
                    r"|.*Transient op started)", re.M | re.I)


class Session:
    """ngspice runs of one corner and sample, in the folder that signoff gives the bench."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or required("SIGNOFF_DIR"))
        self.header = Path(header or required("SIGNOFF_HEADER"))
        self.netlist = Path(netlist or required("SIGNOFF_NETLIST"))
        self.folder.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        # Records keep 15 digits: at 10, two time points 2e-17 s apart near 330 us of the
        # stepped start-up run printed the same time, which the readers refuse.
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"]
        lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, title, circuit, control, nodesets=""):
        lines = [f"hantap {title}", f".include {self.header}", f".include {self.netlist}", circuit.strip(), nodesets]
        if control is not None:
            lines += [".control", control.strip(), ".endc"]
        return "\n".join(lines + [".end", ""])

    def run(self, name, text):
        log, failure = self.attempt(name, text)
        if failure:
            raise RuntimeError(f"ngspice run {name} failed: {failure} (see {self.folder / name}.log)")
        return log

    def attempt(self, name, text):
        """Run a deck and return its log with the first error line, or None."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                text=True, timeout=1800)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        found = ERRORS.search(log)
        if found:
            return log, found.group(0).strip()
        if result.returncode != 0:
            return log, f"exit {result.returncode}"
        return log, None

    def power_up(self, name, circuit, setup="", length_us=POWER_UP_US, steps=TRAN_STEPS):
        """Ramp the supplies from zero and return the node voltages at length_us as nodesets.

        The core has a zero-current state and a high loop gain, so Newton iteration from a
        cold start fails. A power-up reaches the working state instead.
        """
        state = self.folder / f"{name}.ic"
        control = f"""
{setup}
tran {STEP} {length_us:g}u uic
wrnodev {state.name}
"""
        self.transient(name, self.deck(f"{name} power-up", circuit, control), steps)
        return nodesets(state)

    def settled(self, name, circuit, control, setup="", probe="v(vref)"):
        """Run control from the operating point that a power-up leads to.

        Node sets on the circuit's own nets serve every locked corner. At two hot crossings
        Newton from them ran into NaN, and node sets on every net, the core's and the
        devices' inner nodes too, converged for vref8 and psrr (and for loop at one of the
        two). Such a second try is kept only when probe at its operating point matches the
        end of the power-up, so that it is the same state.
        """
        first = self.power_up(f"{name}_powerup", circuit, setup)
        log, failure = self.attempt(name, self.deck(name, circuit, control, first))
        if not failure:
            return log
        state = self.folder / f"{name}_powerup.ic"
        probed, count = re.subn(r"^op$", f'op\necho "settled_probe = $&{probe}"', control, count=1, flags=re.M)
        if not count:
            raise RuntimeError(f"run {name} failed ({failure}), and its control has no op line to probe")
        log = self.run(f"{name}_every_node", self.deck(name, circuit, probed, nodesets(state, every_node=True)))
        ramp = power_up_value(state, probe)
        settled_value = read_figures(log, ["settled_probe"])["settled_probe"]
        if not abs(settled_value - ramp) <= SAME_STATE_V:
            raise RuntimeError(f"run {name} failed ({failure}), and its second try with node sets on every net "
                               f"left {probe} at {settled_value} against {ramp} V at the end of the power-up")
        return log

    def newton(self, name, circuits):
        """One ngspice run that loads each circuit in turn and runs its control by Newton alone.

        circuits holds (label, circuit, nodesets, control). The control must begin with a DC
        sweep, because op does nothing without its fallbacks. Every plot is dropped after
        each circuit, so that a failed one can't print the figures of the one before.
        """
        lines = []
        for label, circuit, sets, control in circuits:
            path = self.folder / f"{name}_{label}.cir"
            path.write_text(self.deck(f"{name} {label}", circuit, None, sets))
            lines += [f"source {path.name}", *NEWTON_ONLY, control.strip(), "remcirc", "destroy all"]
        log, _ = self.attempt(name, "\n".join([f"hantap {name}", ".control"] + lines + [".endc", ".end", ""]))
        return log

    def transient(self, name, text, steps=TRAN_STEPS):
        """Run a deck with a transient whose print step is written as STEP.

        At -40 C ngspice sometimes stops with a too-small timestep while every node is
        quiet, and the same deck runs through with its time points moved a little. Such a
        run is repeated with the next print step; any other error fails at once.
        """
        for step in steps:
            log, failure = self.attempt(f"{name}_{step}", text.replace(STEP, step))
            if not failure:
                return log
            if TIMESTEP not in log:
                raise RuntimeError(f"ngspice run {name} failed: {failure} (see {self.folder / name}_{step}.log)")
        raise RuntimeError(f"ngspice run {name} stopped with a too-small timestep at each print step {steps}")


def nodesets(state, every_node=False):
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in Path(state).read_text().splitlines()
             if line.startswith(".ic ") and (every_node or not (device_node(line) or core_node(line)))]
    if not lines:
        raise RuntimeError(f"power-up state {state} holds no node voltages")
    return "\n".join(lines)


def power_up_value(state, probe):
    """A node's voltage at the end of a power-up, from its wrnodev file."""
    wanted = probe.lower().replace(" ", "")
    for line in Path(state).read_text().splitlines():
        words = line.replace(" ", "").lower()
        if words.startswith(f".ic{wanted}="):
            return parse_number(words.split("=", 1)[1], f"{state}: {probe}")
    raise RuntimeError(f"power-up state {state} has no {probe}")


def device_node(line):
    """True for a node inside a kit device (thermal, substrate and plate nodes).

    Holding those nodes at a nodeset left the rppd contact nodes singular in the first
    Newton step, so only circuit nodes are set.
    """
    name = line.split()[1][2:-1]
    return name.rsplit(".", 1)[-1] in KIT_INTERNAL


def core_node(line):
    """True for a node inside the core.

    The drawn core's extraction has some 300 unlabelled nets, the open collectors of its
    dummies among them. Node sets there stopped the operating point at the fast corner,
    while Newton settles the core by itself once the nodes around it are set.
    """
    return ".xcore." in line.split()[1]


def bench_folder(given=None):
    """The run folder that signoff gives, or the folder named on the command line."""
    folder = os.environ.get("SIGNOFF_DIR") or given
    if not folder:
        raise RuntimeError("no SIGNOFF_DIR and no folder given")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def required(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run this bench through signoff")
    return value

