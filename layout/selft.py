import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/extracted/hantap_core.spice"
TARGET = ROOT / "build/extracted/hantap_core_own.spice"
NPN = re.compile(r"^(X\S+(?:\s+\S+){4}\s+npn13g2\b.*)$", re.I | re.M)


def main():
    # Magic carries no instance parameters, so each npn13G2 gets back the selft=0 of the
    # schematic. With self-heating on, the whole-circuit operating point at ff and 125 C
    # came out as NaN in ngspice.
    text = SOURCE.read_text()
    count = len(NPN.findall(text))
    if count == 0:
        sys.exit(f"{SOURCE} holds no npn13G2")
    TARGET.write_text("* Written by layout/selft.py from the extraction of signoff extract\n"
                      + NPN.sub(r"\1 selft=0", text))
    print(f"wrote {TARGET}: selft=0 on {count} npn13G2")


if __name__ == "__main__":
    main()
