"""The tester's reading and trim rule at this corner, then the imd3 bench's two-tone run at the
rule's codes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.deck import command  # noqa: E402
from bench.imd3_run import imd3  # noqa: E402
from bench.trimread_run import codes, reading  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    readings = reading(os.path.join(folder, "read"))
    driver_code, output_code = codes(readings)
    figures = imd3(os.path.join(folder, "twotone"), {"trim_d_code": driver_code, "trim_o_code": output_code})

    print(f"trim_d_code = {driver_code}")
    print(f"trim_o_code = {output_code}")
    for name in ("i_drv_inferred_ma", "i_out_inferred_ma", "tp_vg1", "tp_vg2"):
        print(f"{name} = {readings[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    command("trimrule", main)
