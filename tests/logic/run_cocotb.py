"""Run the sequencer's cocotb tests in Icarus"""

import argparse
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, required=True, help="build folder")
    parser.add_argument("--results", type=Path, required=True, help="JUnit results file to write")
    arguments = parser.parse_args()

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "sequencer.sv"], hdl_toplevel="sequencer",
                 build_dir=arguments.build, always=True)
    runner.test(test_module="sequencer_bench", hdl_toplevel="sequencer", build_dir=arguments.build,
                test_dir=HERE, results_xml=str(arguments.results.resolve()), seed=1)


if __name__ == "__main__":
    main()
