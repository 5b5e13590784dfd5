"""S-parameters at the codes that the tester's rule sets, from two readings of the part: at the
corner's own temperature and supplies, as trimread reads it, and at the temperature and supplies
where the specification sets the trim (27 C, 1.2/3.3 V), with the codes then held at the corner.
S11 over the band is the worse of the two."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.deck import command, compose, nominal_conditions, run, timed  # noqa: E402
from bench.trimread_run import CODES, codes, figures_at_codes, reading  # noqa: E402

FOLDER = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(FOLDER, "rulesparam.sp")
# the part read at the corner itself, and at the trim's temperature and supplies
READS = ("own", "nominal")
SPARAM = ("s11_max_db", "s21_min_db", "s21_db", "k_min")


def parse_sparam(output, driver_code, output_code):
    """The band's worst S11, S21 at its lowest and at 2.4 GHz, and K's least over 0.1-10 GHz,
    from a run that must have simulated the given codes."""
    return figures_at_codes(output, SPARAM, driver_code, output_code, "S-parameter run")


def worst_s11(results):
    """The highest S11 of the readings' runs, and the reading it came from."""
    read = max(results, key=lambda name: results[name]["s11_max_db"])
    return results[read]["s11_max_db"], read


def sparam(folder, driver_code, output_code):
    os.makedirs(folder, exist_ok=True)
    deck = compose(BENCH, {"trim_d_code": driver_code, "trim_o_code": output_code})
    return parse_sparam(run("rulesparam", deck, folder), driver_code, output_code)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    conditions = {"own": None, "nominal": nominal_conditions()}
    results, walls = {}, []
    for read in READS:
        readings, wall = timed(reading, os.path.join(folder, f"read_{read}"), conditions[read])
        walls.append(wall)
        driver_code, output_code = codes(readings)
        values, wall = timed(sparam, os.path.join(folder, f"sp_{read}"), driver_code, output_code)
        walls.append(wall)
        results[read] = {"trim_d_code": driver_code, "trim_o_code": output_code, **values}

    for read in READS:
        for name in CODES + SPARAM:
            value = results[read][name]
            print(f"{read}_{name} = {value}" if name in CODES else f"{read}_{name} = {value:.6g}")
    s11, read = worst_s11(results)
    print(f"s11_max_db = {s11:.6g}")
    print(f"# the worse S11 comes from the reading {read!r}")
    print(f"# readings and runs {', '.join(f'{wall:.0f}' for wall in walls)} s wall")


if __name__ == "__main__":
    command("rulesparam", main)
