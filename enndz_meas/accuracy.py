"""python3 -m enndz_meas.accuracy RUN [RUN ...]: reruns deadzone decks with tolerances ten times tighter.

Each RUN is a folder where signoff left a deadzone run (run.sp, cells.spice, deadzone.raw). The copy in
RUN/tight has reltol, abstol, vntol, chgtol, the print step and the maximum step divided by ten, and the
charge of every window of both runs is compared.
"""

import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

from . import figures, schedule as s
from .raw import read_raw, vector

DEFAULTS = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14}
LIMIT = 0.05e-15
LIMITS = {2e-12: 0.01e-15, -2e-12: 0.01e-15}
OPTION = re.compile(r"(?im)^\.options?\b.*$")
TRAN = re.compile(r"(?im)^\.tran((?:[ \t]+\S+)+)[ \t]*$")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1)


def tighten(deck):
    """The deck with its tolerances and time step at a tenth of what it runs with."""
    lines = list(OPTION.finditer(deck))
    if not lines:
        raise ValueError("no .option line in the deck")
    values = dict(DEFAULTS)
    for line in lines:
        for name, value in re.findall(r"\b(reltol|abstol|vntol|chgtol)\s*=\s*(\S+)", line.group(0), re.I):
            values[name.lower()] = number(value)
    tight = ".options " + " ".join(f"{name}={value / 10:.3g}" for name, value in values.items())
    end = lines[-1].end()
    deck = deck[:end] + "\n" + tight + deck[end:]
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise ValueError("no single .tran line in the deck")
    fields = lines[0].split()
    fields[0] = f"{number(fields[0]) / 10:.3g}"
    if len(fields) == 4:
        fields[3] = f"{number(fields[3]) / 10:.3g}"
    return TRAN.sub(".tran " + " ".join(fields), deck)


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
    with concurrent.futures.ThreadPoolExecutor(len(argv)) as pool:
        results = list(pool.map(rerun, argv))
    failed = 0
    for folder, (normal, tight) in zip(argv, results):
        for phase in s.DEADZONE_POINTS:
            limit = LIMITS.get(phase, LIMIT)
            moved = tight[phase] - normal[phase]
            verdict = "ok" if abs(moved) < limit else "over"
            failed += verdict == "over"
            print(f"{pathlib.Path(folder).name} {phase * 1e12:+5.0f} ps: Q {normal[phase] * 1e15:+9.4f} fC, "
                  f"tight {tight[phase] * 1e15:+9.4f} fC, moved {moved * 1e15:+8.4f} fC "
                  f"(limit {limit * 1e15:.2f}) {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
