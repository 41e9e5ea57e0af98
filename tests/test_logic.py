import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_logic_bench_and_reset_test():
    # a missing simulator is a failure, so the rows can never pass unrun
    missing = [tool for tool in ("verilator", "iverilog", "vvp") if shutil.which(tool) is None]
    assert not missing, f"not installed: {', '.join(missing)}"

    done = subprocess.run(["make", "-j1", "--no-print-directory", "logic"], cwd=ROOT, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(failures|unknown_outputs)=(\d+)$", done.stdout))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures == {"failures": "0", "unknown_outputs": "0"}, done.stdout


def test_committed_prbs_words_are_generator_output(tmp_path):
    out = tmp_path / "selftest_prbs_words.h"
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "selftest_prbs_words.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "tests" / "cases" / "selftest_prbs_words.h").read_text()
