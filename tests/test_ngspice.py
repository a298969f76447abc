import pytest

from model.ngspice import SimulationError, fallback_off, run_batch, xschem_subcircuit

# A current into a lone capacitor has no DC solution, so every op fails. After a failed
# last op, ngspice -b reports an empty netlist unless the deck quits on its own.
FAILING = """* op that cannot converge
i1 0 1 dc 1
c1 1 0 1n
v2 2 0 1
r2 2 0 1k
.control
set num_threads=1
{optran}
op
echo "status = $sim_status"
quit 0
.endc
.end
"""


def test_failed_op_passes_only_when_allowed(tmp_path):
    deck = FAILING.format(optran="optran 1 1 1 0 10u 0")
    log = run_batch(tmp_path, "allowed", deck, op_may_fail=True)
    assert "status = 1" in log
    with pytest.raises(SimulationError):
        run_batch(tmp_path, "refused", deck)


def test_fallback_left_on_is_refused_even_when_op_may_fail(tmp_path):
    with pytest.raises(SimulationError, match="fallback"):
        run_batch(tmp_path, "fallback", FAILING.format(optran=""), op_may_fail=True)
    with pytest.raises(SimulationError):
        run_batch(tmp_path, "fallback", FAILING.format(optran=""), fallback=False)


def test_other_errors_still_fail_when_op_may_fail(tmp_path):
    deck = FAILING.format(optran="optran 1 1 1 0 10u 0").replace('echo "status', 'echo "error: bench check')
    with pytest.raises(SimulationError):
        run_batch(tmp_path, "other", deck, op_may_fail=True)


@pytest.mark.parametrize("text, expected", [
    ("optran 1 1 1 0 10u 0\nop\noptran 1 0 0 0 10u 0\nop\n", True),
    ("op\noptran 1 1 1 0 10u 0\n", False),
    ("optran 1 1 1 0 10u 0\nop\noptran 1 1 1 50n 10u 0\nop\n", False),
    ("optran 0 0 0 50n 150u 20u\nop\n", False),
    ("op\n", False),
])
def test_fallback_off_needs_every_optran_at_zero_step_before_the_first_op(text, expected):
    assert fallback_off(text) is expected


def test_xschem_netlist_becomes_a_subcircuit():
    text = "** sch_path: x.sch\n**.subckt blk a b\nR1 a b 1k\n**.ends\n.end\n"
    block = xschem_subcircuit(text)
    assert ".subckt blk a b" in block.splitlines() and ".ends" in block.splitlines()
    assert "** sch_path: x.sch" in block and ".end" not in block.split()
