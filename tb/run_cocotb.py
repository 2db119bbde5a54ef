import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent


def main(work, results):
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "calsearch.sv"], hdl_toplevel="calsearch", build_dir=work / "cocotb",
                 timescale=("1ns", "1ps"), always=True)
    runner.test(test_module="test_calsearch", hdl_toplevel="calsearch", test_dir=ROOT / "tb",
                build_dir=work / "cocotb", results_xml=str(results), seed=1)


if __name__ == "__main__":
    main(Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve())
