"""python3 -m enndz_meas BENCH [RAW]: prints the bench's figures as name = value."""

import os
import sys

import numpy as np

from . import figures, schedule, stimuli
from .charge import MeasureError
from .raw import RawError, read_raw, vector


def measure(bench, plot):
    time = vector(plot, "time")
    v = lambda name: vector(plot, f"v({name})")
    i = lambda name: vector(plot, f"i({name})")
    if bench == "loop":
        return figures.loop_figures(time, v("ref_ip"), i("vctrl_meter"))
    if bench == "core":
        return figures.core_figures(time, v("ref_ip"), i("vcp_meter"))
    if bench == "deadzone":
        result = figures.deadzone_figures(time, v("ref_ip"), i("vcp_meter"), v("dummy"), v("cpout"))
        gates = {name: v(name) for name in ("up", "upb", "dn", "dnb")}
        result.update(figures.switch_figures(time, v("ref_ip"), i("vcp_meter"), gates, v("pswitch"),
                                             v("nswitch"), result))
        return result
    if bench == "frequency":
        return figures.frequency_figures(time, v("ref_ip"), v("fb_ip"), i("vcp_meter"), v("dummy"), v("cpout"))
    if bench == "slip":
        return figures.frequency_figures(time, v("ref_ip"), v("fb_ip"), i("vcp_meter"), v("dummy"), v("cpout"),
                                         cycles=schedule.SLIP_CYCLES, first=schedule.SLIP_FIRST_REF)
    if bench == "ripple":
        supply = v("vdd")
        return figures.ripple_figures(time, v("ref_ip"), v("vctrl"), i("vdd_meter"), float(np.max(supply)))
    if bench == "testmode":
        pins = {name: v(name) for name in figures.TESTMODE_PINS}
        return figures.testmode_figures(time, i("vctrl_meter"), i("vpad_meter"), pins, v("xdut.dummy"),
                                        v("xdut.cpout"))
    if bench == "mismatch":
        return figures.mismatch_figures(time, v("vctrl"), i("vcp_meter"), stimuli.mismatch_sequence()[1])
    if bench == "startup":
        supply = v("vdd")
        return figures.startup_figures(time, supply, i("vcore_meter"), v("dummy"), v("cpout"), float(np.max(supply)))
    raise MeasureError(f"unknown bench {bench}")


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[0]
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.raw")
    try:
        result = measure(bench, read_raw(path))
    except (RawError, MeasureError) as error:
        print(f"enndz_meas {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
