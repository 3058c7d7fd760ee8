"""Timing of the benches' stimuli, shared by the stimulus writer and the measurements."""

PERIOD = 25e-9
EDGE = 50e-12
FIRST_REF = 20e-9
HOLD_RELEASE = 2e-9
# phase runs end this long after their last window closes
RUN_TAIL = 1e-9

# logic swing that a clock at the ip must reach, below the lowest supply of any run (1.0 V)
MIN_CLOCK_SWING = 0.8

# the filter's 10 pF shunt hands charge on to the 100 pF through 8 kOhm with a time constant of about
# 75 ns, so the loop bench holds each phase for four windows and reads the last
LOOP_POINTS = [100e-12, -100e-12]
LOOP_HOLD = 4
LOOP_PHASES = [0] + [phase for phase in LOOP_POINTS for _ in range(LOOP_HOLD)]

DEADZONE_POINTS = [0, 2e-12, -2e-12, 10e-12, -10e-12, 50e-12, -50e-12, 100e-12, -100e-12,
                   150e-12, -150e-12, 200e-12, -200e-12]
# one settling window: the second and third zero-phase windows after the reset read within 0.01 fC of
# each other at every corner, at 1.0 V and in mismatch samples (CI run of 34593d7)
DEADZONE_SETTLE = 1
# one window a phase: a second window of the same phase read within 0.01 fC of the first up to 10 ps,
# and within 0.04 fC up to 200 ps, at tt, ss_cold and ff_hot
DEADZONE_PHASES = [0] * DEADZONE_SETTLE + DEADZONE_POINTS

# core bench: the output is held, so one window a phase after the settling window, as in the deadzone bench
CORE_PHASES = [0] * DEADZONE_SETTLE + [0, 100e-12, -100e-12]

FREQUENCY_CYCLES = 120
FREQUENCY_START = {"slow": 152.5e-12, "fast": -150e-12}
# slip bench: the edge at the reset release falls in the seventh of these windows, and REF starts a period
# later than in the other benches so that a leading FB edge still follows the hold release
SLIP_CYCLES = 12
SLIP_FIRST_REF = FIRST_REF + PERIOD

# ripple and power from the last 8 of 12 cycles; cycles 5 to 12 of a 24-cycle run read the same ripple
# and power as cycles 17 to 24, to the printed digit, at tt, ss_cold and ff_hot
RIPPLE_CYCLES = 12
RIPPLE_MEASURED = 8

# forced UP on a rising ramp of the output and forced DN on a falling one, each after a settling time, so
# the current into the output capacitance cancels in UP minus DN
MISMATCH_SETTLE = 60e-9
MISMATCH_RAMP = 200e-9
MISMATCH_LOW = 0.40
MISMATCH_HIGH = 0.68

# model bench: the gain points after the deadzone bench's settling windows, and a separate +50 ps run
MODEL_GAIN_POINTS = [0, 50e-12, -50e-12, 100e-12, -100e-12, 150e-12, -150e-12, 200e-12, -200e-12]
MODEL_GAIN_PHASES = [0] * DEADZONE_SETTLE + MODEL_GAIN_POINTS
MODEL_CHECK_PHASE = 50e-12
MODEL_CHECK_PHASES = [0] * DEADZONE_SETTLE + [MODEL_CHECK_PHASE] * 2
MODEL_OUTPUT = 0.55
MODEL_FORCED_SETTLE = 60e-9
MODEL_FORCED_AVERAGE = 20e-9

# test mode: current averaged over the end of each forced state, charge on leaving counted until this long
# after the holds are released, test-pin states shorter than the glitch limit ignored
TESTMODE_AVERAGE = 100e-9
TESTMODE_LEAVE = 100e-9
TESTMODE_GLITCH = 1e-9


def held_windows(phases):
    """Window used for each held phase: the last of each run of equal phases, the settling run aside."""
    used = {}
    for index, phase in enumerate(phases):
        if index + 1 == len(phases) or phases[index + 1] != phase:
            used[phase] = index
    return used


def ref_edge(index):
    return FIRST_REF + index * PERIOD


def window_centre(index):
    return ref_edge(index)
