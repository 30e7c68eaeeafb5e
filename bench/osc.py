"""Stability with the drive held static and the macro enabled, one run per drive state."""

from bench import pa
from simulation import measure

T_EN = 1e-9
T_STATIC = 6e-9
STOP = 70e-9
WINDOW = 20e-9
SAVES = ["v(rf_out)"]


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)

    # every step lies in the first 10 ns, and the window starts 44 ns after the last one
    figures = {}
    for state in ("high", "low"):
        drive = pa.drive_pwl(corner.vdd, [(0.5e-9, T_STATIC, "run"), (T_STATIC, STOP, state)], corner.duty)
        enable = pa.level_pwl(corner.vdd, [T_EN])
        w = pa.run_transient(corner, f"osc_{state}", search.codes, drive, enable, STOP, SAVES,
                             max_step="10p")
        figures[f"ring_{state}_mv"] = measure.ring_mv(w["time"], w["v(rf_out)"], STOP - WINDOW, STOP)

    pa.report({
        "ring_mv": max(figures.values()),
        **figures,
        "trim_code": search.code,
        "ontime_code": search.ontime,
    })


if __name__ == "__main__":
    pa.main_guard(main)
