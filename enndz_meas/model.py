"""python3 -m enndz_meas.model: model parameters from block simulations, then the model against the transistors.

Run by signoff in the project root, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. The decks,
their sources, the raw files, the parameter file and the model's own run are left in SIGNOFF_DIR.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

from . import figures, schedule as s, stimuli
from .charge import MeasureError, window_mean
from .raw import RawError, read_raw, vector

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "enndz_pfdcp_tb.sv", ROOT / "model" / "enndz_pfdcp.sv"]
PARAMETER_FILE = "model_parameters.txt"
PARAMETERS = ["GAIN_UP", "GAIN_DN", "Q_ZERO", "I_UP", "I_DN", "T_OVERLAP", "T_EDGE"]
# the lone-pulse time over which the gain holds is the end of the range the gain is measured over
T_EDGE_PS = 200.0
DECK_JOBS = 3

DECK = """ENNDZ model bench: {title}
.include {header}
.include {netlist}
.include {root}/circuit/enndz.sp
.include {stimulus}

vsupply vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

xbuf_ref ref_ip ref_src vdd_logic 0 sg13g2_buf_4
xbuf_fb fb_ip fb_src vdd_logic 0 sg13g2_buf_4
xbuf_hold_up hold_up hold_up_src vdd_logic 0 sg13g2_buf_1
xbuf_hold_dn hold_dn hold_dn_src vdd_logic 0 sg13g2_buf_1
xbuf_fb_sel fb_sel fb_sel_src vdd_logic 0 sg13g2_buf_1
vtest test_src 0 0
xbuf_test test test_src vdd_logic 0 sg13g2_buf_1

iref vdd iref 10u
riref vdd iref 5meg
ciref iref 0 1p

xcore vdd 0 ref_ip fb_ip hold_up hold_dn fb_sel iref cpout dummy ota_bias enndz_core
* the pump's next stage is the loop gate, so the output is held behind the mux
xoutput vdd 0 cpout dummy ota_bias vctrl pad test enndz_output
vpad pad 0 0

vcp_meter vctrl vctrl_hold 0
{hold}
* trapezoidal steps of at most 1 ns hold charge_error_pct within 0.4 points of a rerun ten times tighter
.options reltol=1e-5 method=trap
.tran 50p {{stop_time}} 0 1n
.control
set num_threads=1
run
let upb = v(xcore.upb)
let dn = v(xcore.dn)
set filetype=binary
write {raw} {vectors}
.endc
.end
"""

DECKS = {
    "model_gain": ("gain and offset, zero phase and 50 to 200 ps of each sign", True,
                   "v(ref_ip) i(vcp_meter) upb dn"),
    "model_check": ("charge per cycle at +50 ps", True, "v(ref_ip) i(vcp_meter)"),
    "model_forced": ("forced UP and forced DN", False, "v(vctrl) i(vcp_meter)"),
}


class BenchError(Exception):
    pass


def write_decks(folder, header, netlist):
    folder = pathlib.Path(folder)
    for name, text in stimuli.model_stimuli().items():
        (folder / name).write_text(text)
    for name, (title, held, vectors) in DECKS.items():
        # the forced sources bring their own hold of the output
        hold = f"vhold vctrl_hold 0 {s.MODEL_OUTPUT}\n" if held else ""
        deck = DECK.format(title=title, header=header, netlist=netlist, root=ROOT, stimulus=f"{name}.inc",
                           hold=hold, raw=f"{name}.raw", vectors=vectors)
        (folder / f"{name}.sp").write_text(deck)
    return sorted(DECKS)


def run_deck(folder, name):
    """Runs one deck in folder and returns its CPU time; a failed run or a missing raw file raises."""
    folder = pathlib.Path(folder)
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise BenchError(f"ngspice {name}.sp returned {process.returncode}, see {name}.log")
    if not raw.exists():
        raise BenchError(f"ngspice {name}.sp wrote no {raw.name}, see {name}.log")
    return usage.ru_utime + usage.ru_stime


def stop_time(stimulus):
    match = re.search(r"^\.param stop_time=([0-9.eE+-]+)n$", stimulus, re.M)
    if not match:
        raise BenchError("no stop_time in a model stimulus")
    return float(match.group(1)) * 1e-9


def load(path, stop):
    """The raw file's vectors; a run that ended before the stimulus did is short and fails."""
    plot = read_raw(path)
    time = vector(plot, "time")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{pathlib.Path(path).name} ends at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    return plot


def gain_parameters(plot):
    time, ref, current = vector(plot, "time"), vector(plot, "v(ref_ip)"), vector(plot, "i(vcp_meter)")
    charges = figures.phase_charges(time, ref, current, s.MODEL_GAIN_PHASES)
    zero, up_gain, dn_gain = figures.mean_gains(charges)
    centre = figures.ref_centres(time, ref, len(s.MODEL_GAIN_PHASES))[s.held_windows(s.MODEL_GAIN_PHASES)[0]]
    gates = {"upb": vector(plot, "v(upb)"), "dn": vector(plot, "v(dn)")}
    overlap = figures.overlap_time(time, gates, centre - s.PERIOD / 2, centre + s.PERIOD / 2)
    if overlap <= 0:
        raise MeasureError(f"UP and DN are never on together at zero phase ({overlap * 1e12:.4g} ps)")
    return {"GAIN_UP": up_gain, "GAIN_DN": dn_gain, "Q_ZERO": zero, "T_OVERLAP": overlap * 1e12}


def forced_parameters(plot):
    time, current = vector(plot, "time"), vector(plot, "i(vcp_meter)")
    windows = stimuli.model_forced_sequence()[1]
    up = window_mean(time, current, *windows["up"])
    dn = -window_mean(time, current, *windows["dn"])
    if up <= 0 or dn <= 0:
        raise MeasureError(f"a forced state gives current of the wrong sign (up {up:.3g}, dn {dn:.3g} A)")
    return {"I_UP": up, "I_DN": dn}


def check_charge(plot):
    time, ref, current = vector(plot, "time"), vector(plot, "v(ref_ip)"), vector(plot, "i(vcp_meter)")
    return figures.phase_charges(time, ref, current, s.MODEL_CHECK_PHASES)[s.MODEL_CHECK_PHASE]


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    pathlib.Path(path).write_text("".join(f"{name} {parameters[name]:.9g}\n" for name in PARAMETERS))


def read_parameters(path):
    """The parameter file of a model bench run as a dictionary; a missing or garbled file fails."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    parameters = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 2 or parts[0] not in PARAMETERS:
            raise BenchError(f"{path}: unreadable line {line!r}")
        try:
            parameters[parts[0]] = float(parts[1])
        except ValueError:
            raise BenchError(f"{path}: unreadable value in {line!r}") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return parameters


def build_model(folder, parameters, name="model", sources=None, settings=None):
    """Compiles a testbench of the model with the given parameters and returns the vvp file.

    settings holds further parameters of the testbench, written as they are.
    """
    folder = pathlib.Path(folder)
    output = folder / f"{name}.vvp"
    defines = [f"-Ptb.{key}={parameters[key]:.9g}" for key in PARAMETERS]
    defines += [f"-Ptb.{key}={value}" for key, value in (settings or {}).items()]
    sources = [str(path) for path in (sources or MODEL_SOURCES)]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + defines + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog returned {result.returncode}: {result.stderr.strip()}")
    return output


def simulate(folder, program, arguments, name):
    """Runs a compiled testbench and returns its output lines; a failed run fails."""
    result = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True)
    pathlib.Path(folder, f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp returned {result.returncode}, see {name}.log")
    return result.stdout.splitlines()


def run_model(folder, parameters, phases, name="model", cycles=None):
    """Charge per cycle of the model at each phase (s), keyed by phase as given."""
    folder = pathlib.Path(folder)
    program = build_model(folder, parameters, name, settings={"CYCLES": cycles} if cycles else None)
    phase_file = folder / f"{name}_phases.txt"
    phase_file.write_text("".join(f"{phase * 1e12:.6f}\n" for phase in phases))
    lines = simulate(folder, program, [f"+phases={phase_file}"], name)
    points = [line.split() for line in lines if line.startswith("point ")]
    if len(points) != len(phases):
        raise BenchError(f"the model printed {len(points)} results for {len(phases)} phases, see {name}.log")
    charges = {}
    for phase, point in zip(phases, points):
        if len(point) != 3 or abs(float(point[1]) - phase * 1e12) > 1e-3:
            raise BenchError(f"unexpected model result {' '.join(point)!r} for {phase * 1e12:g} ps")
        charges[phase] = float(point[2])
    return charges


def figures_of(parameters, charge_model, charge_transistors):
    if charge_transistors <= 0:
        raise MeasureError(f"transistor charge at +50 ps is {charge_transistors * 1e15:.4g} fC, not positive")
    return {
        "charge_error_pct": 100 * (charge_model - charge_transistors) / charge_transistors,
        "charge_model_fc": charge_model * 1e15,
        "charge_transistors_fc": charge_transistors * 1e15,
        "gain_up_ua": parameters["GAIN_UP"] * 1e6,
        "gain_dn_ua": parameters["GAIN_DN"] * 1e6,
        "q0_fc": parameters["Q_ZERO"] * 1e15,
        "iup_ua": parameters["I_UP"] * 1e6,
        "idn_ua": parameters["I_DN"] * 1e6,
        "overlap_ps": parameters["T_OVERLAP"],
    }


def bench(folder, header, netlist):
    folder = pathlib.Path(folder)
    names = write_decks(folder, header, netlist)
    with concurrent.futures.ThreadPoolExecutor(DECK_JOBS) as pool:
        jobs = {name: pool.submit(run_deck, folder, name) for name in names}
        cpu = {name: job.result() for name, job in jobs.items()}
    sources = stimuli.model_stimuli()
    plots = {name: load(folder / f"{name}.raw", stop_time(sources[f"{name}.inc"])) for name in names}

    parameters = gain_parameters(plots["model_gain"])
    parameters.update(forced_parameters(plots["model_forced"]))
    parameters["T_EDGE"] = T_EDGE_PS
    write_parameters(folder / PARAMETER_FILE, parameters)
    charge_transistors = check_charge(plots["model_check"])

    charge_model = run_model(folder, parameters, [s.MODEL_CHECK_PHASE])[s.MODEL_CHECK_PHASE]
    result = figures_of(parameters, charge_model, charge_transistors)
    for name in names:
        result[f"{name.removeprefix('model_')}_cpu_s"] = cpu[name]
    result["cpu_s"] = sum(cpu.values())
    return result


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"enndz_meas.model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        result = bench(folder, header, netlist)
    except (BenchError, MeasureError, RawError, OSError) as error:
        print(f"enndz_meas.model: {error}", file=sys.stderr)
        return 1
    parameter_file = pathlib.Path(folder) / PARAMETER_FILE
    print(f"model parameters in {parameter_file}:")
    print(parameter_file.read_text(), end="")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
