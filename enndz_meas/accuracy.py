"""python3 -m enndz_meas.accuracy RUN [RUN ...]: reruns deadzone decks with tolerances ten times tighter.

Each RUN is a folder where signoff left a deadzone run (run.sp, cells.spice, deadzone.raw). The copy in
RUN/tight has reltol, abstol, vntol, chgtol and the time step divided by ten, and the charges at 0,
+-2 and +-10 ps of both runs are compared.
"""

import pathlib
import re
import shutil
import subprocess
import sys

from . import figures, schedule as s
from .raw import read_raw, vector

TIGHT = "reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-15"
LIMITS = {0: 0.05e-15, 10e-12: 0.05e-15, -10e-12: 0.05e-15, 2e-12: 0.01e-15, -2e-12: 0.01e-15}


def tighten(deck):
    deck, options = re.subn(r"(?m)^(\.options?\b.*?)\breltol=\S+", rf"\1{TIGHT}", deck)
    if options != 1:
        raise ValueError("no single .option line with reltol in the deck")
    deck, steps = re.subn(r"(?m)^\.tran 50p ", ".tran 5p ", deck)
    if steps != 1:
        raise ValueError("no .tran 50p line in the deck")
    return deck


def charges(path):
    plot = read_raw(path)
    time = vector(plot, "time")
    return figures.phase_charges(time, vector(plot, "v(ref_ip)"), vector(plot, "i(vcp_meter)"), s.DEADZONE_PHASES)


def rerun(folder):
    folder = pathlib.Path(folder)
    tight = folder / "tight"
    tight.mkdir(exist_ok=True)
    (tight / "run.sp").write_text(tighten((folder / "run.sp").read_text()))
    shutil.copy(folder / "cells.spice", tight / "cells.spice")
    init = folder.parent.parent.parent / "spice" / ".spiceinit"
    shutil.copy(init, tight / ".spiceinit")
    with open(tight / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=tight, stdout=log, stderr=subprocess.STDOUT, check=True)
    return charges(folder / "deadzone.raw"), charges(tight / "deadzone.raw")


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    failed = 0
    for folder in argv:
        normal, tight = rerun(folder)
        for phase, limit in LIMITS.items():
            moved = tight[phase] - normal[phase]
            verdict = "ok" if abs(moved) < limit else "over"
            failed += verdict == "over"
            print(f"{pathlib.Path(folder).name} {phase * 1e12:+5.0f} ps: Q {normal[phase] * 1e15:+9.4f} fC, "
                  f"tight {tight[phase] * 1e15:+9.4f} fC, moved {moved * 1e15:+8.4f} fC "
                  f"(limit {limit * 1e15:.2f}) {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
