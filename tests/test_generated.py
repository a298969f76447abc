import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

def test_replica_schematic_is_its_generator_output():
    result = subprocess.run([sys.executable, "scripts/replica_bias_sch.py"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert result.stdout == (ROOT / "xschem" / "replica_bias.sch").read_text()
