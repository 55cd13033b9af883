import os
import subprocess
import sys

HERE = os.path.dirname(__file__)
XSCHEM = os.path.join(HERE, "..", "xschem")
GENERATED = ["otra.sch", "core.sch", "bias.sch", "adder.sch"]


def test_generated_schematics_are_current(tmp_path):
    subprocess.run([sys.executable, os.path.join(XSCHEM, "generate.py"), str(tmp_path)], check=True)
    for name in GENERATED:
        with open(os.path.join(XSCHEM, name)) as committed, open(tmp_path / name) as fresh:
            assert committed.read() == fresh.read(), f"{name} differs from xschem/generate.py's output"
