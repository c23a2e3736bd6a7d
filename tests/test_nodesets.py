import pytest

from joist_tally import nodesets

OPERATING_POINT = """vdda xdig.vocm xdig.xref.vrefp vvdda#branch xdig.xint.xa.xop.ep
2.5 1.35 0.8044 -5.1e-3 0.6
"""


def test_node_voltages_keep_only_the_circuit_nodes():
    voltages = nodesets.node_voltages(OPERATING_POINT, "xdig.")
    assert voltages == [("xdig.vocm", 1.35), ("xdig.xref.vrefp", 0.8044), ("xdig.xint.xa.xop.ep", 0.6)]


def test_a_skipped_node_is_left_free():
    voltages = nodesets.node_voltages(OPERATING_POINT, "xdig.", {"xdig.xref.vrefp"})
    assert voltages == [("xdig.vocm", 1.35), ("xdig.xint.xa.xop.ep", 0.6)]


def test_nodeset_lines_carry_name_and_level():
    lines = nodesets.nodeset_lines([("xdig.vocm", 1.35), ("xdig.vrefn", 0.2615)], per_line=1)
    assert lines == [".nodeset v(xdig.vocm)=1.35", ".nodeset v(xdig.vrefn)=0.2615"]


@pytest.mark.parametrize("text", [
    "",
    "xdig.vocm xdig.vrefp\n1.35\n",
    "xdig.vocm\nabc\n",
    "xdig.vocm\nnan\n",
    "vdda\n2.5\n",
])
def test_a_garbled_operating_point_fails(text):
    with pytest.raises(nodesets.StartError):
        nodesets.node_voltages(text, "xdig.")


def test_a_missing_file_fails(tmp_path):
    assert nodesets.main([str(tmp_path / "none.txt"), "--out", str(tmp_path / "start.sp")]) == 1


def test_several_prefixes_and_a_stripped_path():
    voltages = nodesets.node_voltages(OPERATING_POINT, ["xdig.xref.", "xdig.vocm"])
    assert nodesets.stripped(voltages, "xdig.") == [("vocm", 1.35), ("xref.vrefp", 0.8044)]


def test_a_newton_operating_point_passes():
    nodesets.true_operating_point("Doing analysis at TEMP = -20.000000\nNo. of Data Rows : 1\n")
    nodesets.true_operating_point("Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 1\n")


@pytest.mark.parametrize("log", [
    "Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows : 1\n",
    "Warning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small\n",
    "",
])
def test_a_transient_fallback_or_no_operating_point_fails(log):
    with pytest.raises(nodesets.StartError):
        nodesets.true_operating_point(log)


def test_a_fallback_log_writes_no_start_file(tmp_path):
    (tmp_path / "op.txt").write_text(OPERATING_POINT)
    (tmp_path / "run.log").write_text("Note: Transient op finished successfully\nNo. of Data Rows : 1\n")
    out = tmp_path / "start.sp"
    assert nodesets.main([str(tmp_path / "op.txt"), "--log", str(tmp_path / "run.log"), "--out", str(out)]) == 1
    assert not out.exists()


def test_drawn_block_nodes_also_get_their_extracted_names():
    voltages = [("xdig.xint.xa.xop.d1p", 1.5), ("xdig.xint.xa.ip", 1.35), ("xdig.xint.xb.xen.x", 2.5), ("xdig.xref.d1", 0.7)]
    named = dict(nodesets.with_drawn_names(voltages, {"xa", "xb"}))
    assert named["xdig.xint.xa.xop_d1p"] == 1.5
    assert named["xdig.xint.xb.xen_x"] == 2.5
    assert named["xdig.xint.xa.xop.d1p"] == 1.5
    assert len(named) == 6


EXTRACTED = """* extracted
.subckt int_slice ip in vss
X12 cp ip ep vss npn13g2 nx=1
X7 cn in en vss npn13G2 nx=1
X3 d1p vcas cp vss sg13_hv_nmos w=5u l=0.5u
.ends
"""


def test_extracted_npn_are_found_by_model_name():
    assert nodesets.extracted_npn(EXTRACTED) == ["x12", "x7"]


@pytest.mark.parametrize("text", ["", "X12 cp ip ep vss npn13g2\n", ".subckt a\n.ends\n", EXTRACTED + EXTRACTED])
def test_a_garbled_extracted_netlist_fails(text):
    with pytest.raises(nodesets.StartError):
        nodesets.extracted_npn(text)


def test_thermal_nodes_start_at_the_mean_rise_of_their_instance():
    voltages = [("xint.xa.xop.xqp1.t", 0.08), ("xint.xa.xop.xqn1.t", 0.10), ("xint.xb.xop.xqp1.t", 0.30),
                ("xint.xa.ip", 1.35), ("xref.xq1.t", 5.0)]
    named = dict(nodesets.with_extracted_thermal_nodes(voltages, {"xa", "xb"}, ["x12", "x7"]))
    assert named["xint.xa.x12.t"] == pytest.approx(0.09)
    assert named["xint.xa.x7.t"] == pytest.approx(0.09)
    assert named["xint.xb.x12.t"] == pytest.approx(0.30)
    assert "xref.x12.t" not in named
    assert len(named) == 5 + 4


def test_no_thermal_node_under_a_drawn_instance_fails():
    with pytest.raises(nodesets.StartError):
        nodesets.with_extracted_thermal_nodes([("xint.xa.ip", 1.35)], {"xa"}, ["x12"])
