"""Wake-up: drive running, en rises at 5 ns, time to within 1 dB of the final output."""

from bench import pa
from model import measure

T_EN = 5e-9
STOP = 70e-9
SAVES = ["v(rf_out)", "v(en)"]


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)

    drive = pa.drive_pwl(corner.vdd, [(0.1e-9, STOP + pa.PERIOD, "run")])
    enable = pa.level_pwl(corner.vdd, [T_EN])
    w = pa.run_transient(corner, "wake", search.code, drive, enable, STOP, SAVES)
    t = w["time"]

    t_en = measure.crossing_time(t, w["v(en)"], corner.vdd / 2, rising=True)
    pa.report({
        "t_wake_ns": measure.wake_time_ns(t, w["v(rf_out)"], t_en),
        "trim_code": search.code,
    })


if __name__ == "__main__":
    pa.main_guard(main)
