"""The whole channel from dll_rst with no initial condition on the line: the logic's search, an arm
after locked, one record and its conversion, against a record from the state found open loop."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from lock_search import find_locked_state  # noqa: E402
from record import RECORD_TURNS, Timing, Record, record_deck, run_record  # noqa: E402
from spice_run import Environment, level_text, link_logic, progress, report, run_folder, run_ngspice  # noqa: E402
from stimuli import PERIOD_NS, SPAN_BOTTOM, SPAN_TOP, vin_flat  # noqa: E402

# dll_rst falls at 10 ns; the search ends within about 120 reference cycles at every corner (dll bench)
ARM_NS = 10.0 + 160 * PERIOD_NS
LEVEL_V = (SPAN_BOTTOM + SPAN_TOP) / 2


def main():
    env = Environment()
    levels = level_text()
    link_logic(env.folder)

    # Record from dll_rst
    progress(f"channel from dll_rst at {env.corner}, armed at {ARM_NS:.0f} ns")
    reset_env = run_folder(env, "from_reset")
    timing = Timing(RECORD_TURNS, arm_ns=ARM_NS)
    figures, cpu = run_ngspice(reset_env, "from_reset", record_deck(reset_env, levels, None, vin_flat(LEVEL_V), timing))
    from_reset = Record(reset_env, figures, timing)
    report("locked_cycles", (from_reset.locked_ns - 10.0) / PERIOD_NS)
    report("trim_code", from_reset.code)
    report("gate_rms_ps", measure.grid_error_ps(from_reset.ordered_instants()))
    report("valid", from_reset.valid)
    report("converted_cells", measure.converted_cells(from_reset.codes))

    # The same record from the state found open loop
    state, search_cpu = find_locked_state(env)
    report("searched_trim_code", state.code)
    report("searched_vctl_v", state.vctl)
    locked, locked_cpu = run_record(run_folder(env, "locked"), levels, state, "locked", vin_flat(LEVEL_V))
    if locked.trigger_cell != from_reset.trigger_cell:
        progress(f"the records stopped on cells {from_reset.trigger_cell} and {locked.trigger_cell}; codes compared cell by cell")
    differences = [a - b for a, b in zip(from_reset.codes, locked.codes)]
    progress("code differences, cell 0 to 15: " + " ".join(str(d) for d in differences))
    report("code_difference_max", max(abs(d) for d in differences))
    report("gate_rms_locked_ps", measure.grid_error_ps(locked.ordered_instants()))
    report("cpu_s", cpu + search_cpu + locked_cpu, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
