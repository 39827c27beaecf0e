import pytest

from measure import nodeset, spice

RAW = """Title: operating point
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: {points}
Variables:
\t0\tv(xdut.xbias.vb)\tvoltage
\t1\tv(xdut.xint1.xq3p0.t)\tvoltage
\t2\tv(xdut.sump)\tvoltage
\t3\ti(@n.xdut.xbias.xmsi.nsg13_hv_nmos[ids])\tcurrent
Values:
{values}"""


def write(tmp_path, points, rows):
    path = tmp_path / "op.raw"
    values = "\n".join(f" {index}\t{row[0]}\n" + "\n".join(f"\t{value}" for value in row[1:]) for index, row in enumerate(rows))
    path.write_text(RAW.format(points=points, values=values) + "\n")
    return path


def test_read_raw_gives_the_point(tmp_path):
    point = nodeset.read_raw(write(tmp_path, 1, [[0.81, 0.2, 0.75, 3e-12]]))
    assert point["v(xdut.xbias.vb)"] == 0.81
    assert point["i(@n.xdut.xbias.xmsi.nsg13_hv_nmos[ids])"] == 3e-12


def test_read_raw_takes_the_last_point_only_when_asked(tmp_path):
    path = write(tmp_path, 2, [[0.1, 0.2, 0.3, 0.4], [0.9, 0.8, 0.7, 0.6]])
    assert nodeset.read_raw(path, last=True)["v(xdut.sump)"] == 0.7
    with pytest.raises(spice.SimulationError):
        nodeset.read_raw(path)


def test_read_raw_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        nodeset.read_raw(tmp_path / "none.raw")
    path = write(tmp_path, 1, [[0.81, 0.2, "oops", 3e-12]])
    with pytest.raises(spice.SimulationError):
        nodeset.read_raw(path)
    path.write_text(path.read_text().replace("\t3e-12\n", "\n"))
    with pytest.raises(spice.SimulationError):
        nodeset.read_raw(path)


def test_node_voltages_leave_out_device_nodes_and_currents(tmp_path):
    point = nodeset.read_raw(write(tmp_path, 1, [[0.81, 0.2, 0.75, 3e-12]]))
    assert nodeset.node_voltages(point) == {"xdut.xbias.vb": 0.81, "xdut.sump": 0.75}


def healthy():
    point = {f"i({device})": 40e-9 for device in nodeset.loop_units()}
    point[f"i({nodeset.CORE})"] = 5e-6
    point[f"i({nodeset.INJECTOR})"] = 1e-12
    return point


def test_refusal_accepts_a_running_filter():
    assert nodeset.refusal(healthy()) is None


def test_refusal_of_an_injector_on_or_a_loop_off():
    point = healthy()
    point[f"i({nodeset.INJECTOR})"] = 0.1e-6
    assert "injector" in nodeset.refusal(point)
    point = healthy()
    point[f"i({nodeset.loop_units()[-1]})"] = 1e-12
    assert "zero current" in nodeset.refusal(point)
    point = healthy()
    point[f"i({nodeset.CORE})"] = 0.0
    assert "ptat core" in nodeset.refusal(point)
    del point[f"i({nodeset.CORE})"]
    with pytest.raises(spice.SimulationError):
        nodeset.refusal(point)


def test_largest_shift_in_either_order():
    first = {"a": 1.0, "b": 2.0, "c": 3.0}
    second = {"a": 1.001, "b": 1.997, "d": 9.0}
    assert nodeset.largest_shift(first, second) == pytest.approx(3e-3)
    assert nodeset.largest_shift(second, first) == pytest.approx(3e-3)
    with pytest.raises(spice.SimulationError):
        nodeset.largest_shift({"a": 1.0}, {"b": 1.0})


def test_conditions_of_each_corner():
    assert nodeset.conditions("tt", 3.3, 27) == [(27, 3.3), (-40, 3.3), (125, 3.3)]
    assert nodeset.conditions("slow_cold", 3.0, -40) == [(27, 3.3), (-40, 3.0), (125, 3.0)]
