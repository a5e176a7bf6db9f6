# ==============================================================================
# case_plan.py           names and settings of the logic bench cases
# ==============================================================================

CORNERS        = ("typ", "slow", "fast")
PHASES_NS      = tuple(index + 0.5 for index in range(8))
APERTURE_SEEDS = (11, 23, 37, 41)
APERTURE_RELOCKS = 200
SELECT_CODES   = (0b00, 0b01, 0b10, 0b11)

# railed loops: name, offset of the railed oscillator from 4.0 GHz
RAILED = (
    ("railed_150ppm", -150e-6),
    ("railed_300ppm", +300e-6),
    ("railed_0p2pct", -2e-3),
)


def select_case(old, new):
    return f"out_sel_{old:02b}_to_{new:02b}"


def phase_case(corner, phase):
    return f"phase_{corner}_{str(phase).replace('.', 'p')}ns"


def main_cases():
    """Cases of the RTL build, in the order they run."""
    cases = ["reset"]
    cases += [f"cold_{corner}" for corner in CORNERS]
    cases += [phase_case(corner, phase) for corner in CORNERS for phase in PHASES_NS]
    cases += [name for name, _ in RAILED]
    cases += ["range_below_reach", "range_above_reach", "search_code_0", "relock_step",
              "relock_failures", "slip_flag", "band_override", "register_requests"]
    cases += ["amp_fast_cold", "amp_fast_failures", "amp_fast_search", "amp_fast_relock",
              "amp_fast_enable"]
    cases += [select_case(old, new) for old in SELECT_CODES for new in SELECT_CODES]
    return cases


def aperture_cases():
    """Cases of the build with the random-aperture capture flops."""
    return [f"aperture_seed_{seed}" for seed in APERTURE_SEEDS] + ["aperture_relocks"]


def all_cases():
    return main_cases() + aperture_cases()
