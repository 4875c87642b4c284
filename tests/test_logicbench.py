import pytest

from scgain import logicbench

PASSING = """\
seq_tb: power-up with unknown flip-flops and en low
FAIL at 100.25 ns, power-up, en low: after en fell, unknown output: rdy x, run x
seq_tb: 120 checks, 3 failures, 1 unknown outputs
checks = 120
failures = 3
unknown_outputs = 1
worst_rdy_delay_ns = 7500
seq_tb done
"""

FLOP_MODEL = """\
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
\toutput Q;
\tinput CLK, D, RESET_B;
\treg notifier;
\twire delayed_D, delayed_RESET_B, delayed_CLK;
\tnot (int_fwire_r, delayed_RESET_B);
\tihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
\tspecify
\t\t(posedge CLK => (Q : D)) = (0.0,0.0);
\t\t$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
\tendspecify
endmodule
"""

STATE_NETS = ["count[0]", "count[1]", "count[2]", "sync[0]", "sync[1]", "run", "rdy"]


def netlist(nets, names=None):
    names = names or [f"_{24 + index}_" for index in range(len(nets))]
    cells = [
        f"  sg13g2_dfrbpq_1 {name} (\n    .CLK(clkg),\n    .D(_0{index}_),\n    .Q({net}),\n    .RESET_B(rst_n)\n  );"
        for index, (name, net) in enumerate(zip(names, nets))
    ]
    return "module seq(clkg, en, rst_n, run, rdy);\n" + "\n".join(cells) + "\nendmodule\n"


def test_known_counts():
    assert logicbench.parse(PASSING) == {
        "checks": 120, "failures": 3, "unknown_outputs": 1, "worst_rdy_delay_ns": 7500,
    }


def test_missing_end_marker_fails():
    with pytest.raises(logicbench.LogicBenchError, match="did not reach"):
        logicbench.parse(PASSING.replace("seq_tb done\n", ""))


@pytest.mark.parametrize("garbled", ["failures = 3x", "failures = ", "failures = -1", "failures = 0.5"])
def test_garbled_count_fails(garbled):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.parse(PASSING.replace("failures = 3", garbled))


def test_missing_count_fails():
    with pytest.raises(logicbench.LogicBenchError, match="unknown_outputs"):
        logicbench.parse(PASSING.replace("unknown_outputs = 1\n", ""))


def test_count_printed_twice_fails():
    with pytest.raises(logicbench.LogicBenchError, match="twice"):
        logicbench.parse(PASSING.replace("failures = 3\n", "failures = 3\nfailures = 0\n"))


def test_run_without_checks_fails():
    with pytest.raises(logicbench.LogicBenchError, match="no checks"):
        logicbench.parse(PASSING.replace("checks = 120", "checks = 0"))


def test_combine_adds_counts_and_keeps_slowest_in_both_orders():
    rtl = {"checks": 10, "failures": 2, "unknown_outputs": 0, "worst_rdy_delay_ns": 7500}
    gate = {"checks": 12, "failures": 0, "unknown_outputs": 5, "worst_rdy_delay_ns": 8000}
    expected = {"checks": 22, "failures": 2, "unknown_outputs": 5, "worst_rdy_delay_ns": 8000}
    assert logicbench.combine([rtl, gate]) == expected
    assert logicbench.combine([gate, rtl]) == expected


def test_combine_without_runs_fails():
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.combine([])


def test_cells_lose_timing_and_keep_their_data_path():
    text = logicbench.functional_cells(FLOP_MODEL)
    assert "specify" not in text and "$setuphold" not in text
    assert "assign delayed_D = D;" in text
    assert "assign delayed_CLK = CLK;" in text
    assert "assign delayed_RESET_B = RESET_B;" in text
    assert "ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D" in text


def test_cells_without_timing_fail():
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.functional_cells("module sg13g2_inv_1 (Y, A);\n\tnot (Y, A);\nendmodule\n")


def test_flop_macros_map_each_net():
    text = logicbench.flop_macros(netlist(STATE_NETS))
    assert "force dut._24_.delayed_D = load_count[0];" in text
    assert "force dut._27_.delayed_D = load_sync[0];" in text
    assert "force dut._28_.delayed_D = load_sync[1];" in text
    assert "force dut._30_.delayed_D = load_rdy;" in text
    assert "release dut._29_.delayed_D;" in text
    assert text.count("force dut.") == 7 and text.count("release dut.") == 7


def test_flop_macros_escaped_instance():
    names = [f"\\count_reg[{index}] " for index in range(3)] + [f"_{index}_" for index in range(4)]
    text = logicbench.flop_macros(netlist(STATE_NETS, names))
    assert "force dut.\\count_reg[1] .delayed_D = load_count[1];" in text


def test_flop_macros_missing_flop_fails():
    with pytest.raises(logicbench.LogicBenchError, match="sync\\[1\\]"):
        logicbench.flop_macros(netlist([net for net in STATE_NETS if net != "sync[1]"]))


def test_flop_macros_unknown_net_fails():
    with pytest.raises(logicbench.LogicBenchError, match="not a state bit"):
        logicbench.flop_macros(netlist(STATE_NETS + ["spare"]))
