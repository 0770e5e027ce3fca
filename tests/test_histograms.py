import pytest

from imad.histograms import EDGES, HistogramError, counts, read_reference

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def test_errors_and_bins(tmp_path):
    path = tmp_path / "reference.c.csv"
    path.write_text(HEADER + "inv,A-Y,combinational,cell_fall,0 0,90,100\n"
                    "inv,A-Y,combinational,cell_fall,0 1,105,100\n"
                    "inv,A-Y,combinational,fall_transition,0 0,140,100\n")
    errors = read_reference(path)
    assert errors["cell_fall"] == pytest.approx([-10.0, 5.0])
    histogram = counts(errors["cell_fall"] + errors["fall_transition"])
    assert histogram[EDGES.index(-10)] == 1  # -10 % opens the bin from -10 to -5 %
    assert histogram[EDGES.index(5)] == 1
    assert histogram[-1] == 1  # +40 % falls in the last bin


def test_bin_edges_just_past():
    histogram = counts([-5.001, -4.999, 1999.0, -2000.0])
    assert histogram[EDGES.index(-10)] == 1 and histogram[EDGES.index(-5)] == 1
    assert histogram[-1] == 1 and histogram[0] == 1


def test_missing_or_garbled_reference(tmp_path):
    with pytest.raises(HistogramError, match="no reference CSV"):
        read_reference(tmp_path / "absent.csv")
    (tmp_path / "garbled.csv").write_text(HEADER + "inv,A-Y,combinational,cell_fall,0 0,ninety,100\n")
    with pytest.raises(HistogramError, match="line 2"):
        read_reference(tmp_path / "garbled.csv")
    (tmp_path / "columns.csv").write_text("cell,own_ps\ninv,90\n")
    with pytest.raises(HistogramError, match="columns"):
        read_reference(tmp_path / "columns.csv")
    (tmp_path / "empty.csv").write_text(HEADER)
    with pytest.raises(HistogramError, match="no table entry"):
        read_reference(tmp_path / "empty.csv")


def test_cell_medians_split_timing_and_constraints(tmp_path):
    from imad.histograms import cell_medians

    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "ff,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
                    "ff,CLK-Q,rising_edge,cell_fall,0 0,97,100\n"
                    "ff,CLK-D,setup_rising,rise_constraint,0 0,-60,-50\n"
                    "inv,A-Y,combinational,cell_rise,0 0,500,100\n")
    medians = cell_medians(path, "ff")
    assert medians["timing_pct"] == pytest.approx(6.5) and medians["timing_entries"] == 2
    assert medians["constraint_pct"] == pytest.approx(20.0) and medians["constraint_ps"] == pytest.approx(10.0)


def test_cell_medians_refuse_a_garbled_line(tmp_path):
    from imad.histograms import HistogramError, cell_medians

    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nff,CLK-Q,rising_edge,cell_rise,0 0,x,100\n")
    with pytest.raises(HistogramError, match="unreadable"):
        cell_medians(path, "ff")
