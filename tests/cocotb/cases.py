"""The case list of the cocotb logic bench, shared by its test module and its runner."""

ACQUISITION_PLANTS = ["tt", "ss", "ff", "k010", "k062", "k111"]
ACQUISITION_ERRORS_PCT = [6, -6]
START_PHASES = 16

SINGLE_CASES = [
    "cold_start_every_state_held",
    "bypass_code_in_two_halves",
    "drift_in_lock_steps_coarse",
    "band_above_divider_range",
    "calibration_without_band",
    "calibration_without_feedback",
    "trim_out_of_range",
    "trim_null_beyond_top",
    "trim_null_beyond_bottom",
    "trim_one_search_clips",
    "trim_searches_at_opposite_ends",
    "trim_one_search_beyond_end",
    "late_saturated_edge_reads_late",
    "start_at_track_from_presets",
    "frequency_step_in_lock",
    "divide_write_restarts_band",
]

COLD_START_LIMIT_S = 40e-6
K_TOLERANCE = 0.15
STEP_TOLERANCE_CODES = 4


def expected_count():
    return len(ACQUISITION_PLANTS) * len(ACQUISITION_ERRORS_PCT) * START_PHASES + len(SINGLE_CASES)
