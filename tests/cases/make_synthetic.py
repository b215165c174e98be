#!/usr/bin/env python3
"""Synthetic model inputs for the logic bench's special cases and the model's tests.

The corner inputs model_tt.txt, model_ss.txt, model_ff.txt and model_ss_cold.txt are measured
ones, written by benches/model.py in a signoff run; this script does not write them."""
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
COARSE_CODES = 8
FINE_CODES = 64
OFFSET_CODES = 32

# corner: lowest segment delay, coarse step, fine range in coarse steps, falling minus rising
# delay at the lowest and highest fine code, DAC step, flip points, window delay (retime flop into
# the window net, from the design notes), calibration load
CORNERS = {
    "tt": dict(vdd=1.80, temp=25, lowest=250.0, coarse=67.0, fine_range=1.6, fall=(-25.0, 45.0),
               dac=1.5, flip_main=18.3, flip_zero=18.0, ck0_skew=-1.0, window=229.0, cal_load=130.0),
    "ss": dict(vdd=1.71, temp=125, lowest=385.0, coarse=95.0, fine_range=1.58, fall=(-45.0, 45.0),
               dac=1.7, flip_main=33.1, flip_zero=32.6, ck0_skew=-1.5, window=300.0, cal_load=170.0),
    "ff": dict(vdd=1.89, temp=-40, lowest=205.0, coarse=55.0, fine_range=1.65, fall=(-20.0, 50.0),
               dac=1.35, flip_main=9.9, flip_zero=10.2, ck0_skew=-0.8, window=181.0, cal_load=100.0),
}

# Fine load: three binary bits and seven unary cells of eight units. The unit weights are set a
# few percent apart so that every count lands between 0.8 and 1.2 of the mean step.
BINARY_WEIGHTS = (1.10, 2.00, 4.10)
CELL_WEIGHTS = (8.20, 8.15, 8.30, 8.25, 8.10, 8.20, 8.30)


def fine_units(code):
    units = sum(w for b, w in enumerate(BINARY_WEIGHTS) if code >> b & 1)
    return units + sum(CELL_WEIGHTS[:code >> 3])


FULL_UNITS = fine_units(FINE_CODES - 1)


def segment_table(lowest, coarse, fine_range):
    """Delay of one segment at (coarse, fine), ps."""
    rows = []
    for c in range(COARSE_CODES):
        # coarse steps a few percent apart, and a fine load worth a little more behind more pairs
        base = lowest + coarse * (c + 0.02 * math.sin(1.3 * c))
        span = fine_range * coarse * (1.0 + 0.005 * c)
        rows.append([base + span * fine_units(f) / FULL_UNITS for f in range(FINE_CODES)])
    return rows


def fall_table(rows, low, high):
    """Falling delays, later than the rising ones by an amount that grows with the fine code."""
    return [[v + low + (high - low) * f / (FINE_CODES - 1) for f, v in enumerate(row)] for row in rows]


def offset_dac(step):
    weights = (1.04, 1.97, 4.05, 7.92, 16.1)
    return [step * sum(w for b, w in enumerate(weights) if code >> b & 1) for code in range(OFFSET_CODES)]


def write(name, corner, rows, falls, dac, flip_main, flip_zero, ck0_skew, window, cal_load, vdd, temp,
          note):
    lines = [f"# synthetic model input, written by tests/cases/make_synthetic.py: {note}",
             f"corner {corner}", f"vdd {vdd}", f"temp {temp}"]
    for key, table in (("segment_ps", rows), ("segment_fall_ps", falls)):
        lines.append(f"{key} {COARSE_CODES} {FINE_CODES}")
        lines += [" ".join(f"{v:.3f}" for v in row) for row in table]
    lines += [f"offset_dac_ps {OFFSET_CODES}", " ".join(f"{v:.3f}" for v in dac),
              f"flip_main_ps {flip_main}", f"flip_zero_ps {flip_zero}", f"ck0_skew_ps {ck0_skew}",
              f"window_delay_ps {window}", "logic_delay_ps 2000", f"cal_load_ps {cal_load}"]
    # LOWEST and FINE_STEP for this line: 4 d(0, 0) over the mean coarse step, and the mean fine
    # count at coarse 0, since the logic's reset values describe the drawn segment's line
    coarse_step = (rows[-1][0] - rows[0][0]) / (COARSE_CODES - 1)
    lines += [f"line_lowest_steps {4 * rows[0][0] / coarse_step:.4f}",
              f"line_fine_step_ps {(rows[0][-1] - rows[0][0]) / (FINE_CODES - 1):.4f}"]
    (HERE / name).write_text("\n".join(lines) + "\n")


def corner_case(name, corner, note, **changes):
    p = dict(CORNERS[corner])
    p.update(changes)
    rows = segment_table(p["lowest"], p["coarse"], p["fine_range"])
    write(name, corner, rows, fall_table(rows, *p["fall"]), offset_dac(p["dac"]), p["flip_main"],
          p["flip_zero"], p["ck0_skew"], p["window"], p["cal_load"], p["vdd"], p["temp"], note)


def linear_case():
    # 250 + 64 c + 2 f ps a segment, so every count is 2 ps and r is 32 exactly; every falling
    # edge 25 ps behind the rising one, so the 360 deg tap is high for T/2 + 100 ps
    rows = [[250.0 + 64.0 * c + 2.0 * f for f in range(FINE_CODES)] for c in range(COARSE_CODES)]
    falls = [[v + 25.0 for v in row] for row in rows]
    dac = [1.5 * code for code in range(OFFSET_CODES)]
    write("model_linear.txt", "tt", rows, falls, dac, 18.0, 18.0, 0.0, 229.0, 130.0, 1.8, 25,
          "straight-line table with a known lock point")


def broken_cases():
    text = (HERE / "model_linear.txt").read_text().splitlines()
    note = "# synthetic model input, written by tests/cases/make_synthetic.py: "

    missing = [line for line in text if not line.startswith("flip_zero_ps")]
    missing[0] = note + "broken on purpose, flip_zero_ps left out"
    (HERE / "bad_missing_key.txt").write_text("\n".join(missing) + "\n")

    start = text.index(f"segment_ps {COARSE_CODES} {FINE_CODES}")
    short = text[:start + COARSE_CODES] + text[start + COARSE_CODES + 1:]
    short[0] = note + "broken on purpose, the segment table one row short"
    (HERE / "bad_short_table.txt").write_text("\n".join(short) + "\n")

    fall_start = text.index(f"segment_fall_ps {COARSE_CODES} {FINE_CODES}")
    short_fall = text[:fall_start + 3] + text[fall_start + 4:]
    short_fall[0] = note + "broken on purpose, the falling segment table one row short"
    (HERE / "bad_short_fall_table.txt").write_text("\n".join(short_fall) + "\n")

    garbled = list(text)
    garbled[0] = note + "broken on purpose, one table entry garbled"
    row = garbled[start + 5].split()
    row[17] = "4O2.0"
    garbled[start + 5] = " ".join(row)
    (HERE / "bad_garbled_number.txt").write_text("\n".join(garbled) + "\n")

    negative = list(text)
    negative[0] = note + "broken on purpose, one delay not positive"
    row = negative[start + 1].split()
    row[0] = "-250.000"
    negative[start + 1] = " ".join(row)
    (HERE / "bad_negative_delay.txt").write_text("\n".join(negative) + "\n")


def main():
    # special tables for the logic bench, each from a synthetic corner
    corner_case("model_no_calibration.txt", "ss",
                "ss line 1.78 ns at the lowest codes and a 20 ps calibration load, so at 550 MHz "
                "neither calibration direction fits",
                lowest=445.0, cal_load=20.0)
    corner_case("model_ratio_out_of_range.txt", "tt",
                "coarse step of 14 ps against 2.4 ps fine counts, so r is under 8",
                lowest=470.0, coarse=14.0, fine_range=11.0)
    corner_case("model_short_line.txt", "ff",
                "line under 1.7 ns at its highest codes, so the search runs off the top",
                lowest=150.0, coarse=20.0)
    corner_case("model_two_periods.txt", "ff",
                "ff line whose highest codes reach two periods at 450 MHz",
                coarse=110.0)
    corner_case("model_offset_range.txt", "tt",
                "flip points at 60 ps, past the offset DAC's last code",
                flip_main=60.0, flip_zero=60.0)

    linear_case()
    broken_cases()
    return 0


if __name__ == "__main__":
    sys.exit(main())
