import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^unit_sigma_lsb = ([-+0-9.eE]+)\s*$", re.M)


def unit_sigma(out):
    result = subprocess.run(
        ["signoff", "sim", "benches/blocks/blocks.toml", "unit_sigma", "--corner", "tt",
         "--samples", "2", "--schematic", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    values = []
    for sample in (1, 2):
        log = (out / "spec" / "unit_sigma" / f"tt_sample_{sample}" / "run.log").read_text()
        found = FIGURE.findall(log)
        assert len(found) == 1, f"sample {sample}: no unit_sigma_lsb line"
        values.append(float(found[0]))
    return values


def test_one_seed_gives_one_mismatch_sample(tmp_path):
    first = unit_sigma(tmp_path / "first")
    second = unit_sigma(tmp_path / "second")
    assert first == second
    # the two samples must differ, or the run drew no mismatch at all
    assert first[0] != first[1]
