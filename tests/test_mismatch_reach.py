import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch_reach  # noqa: E402

NETLIST = """
.subckt pair a b vss
xm1 a g vss vss sg13_lv_nmos w=2u l=0.13u ; first device
xm2 b g vss vss sg13_lv_nmos
+ w=2u l=0.13u
.ends pair
.subckt string t vss
xr1 t n vss rppd w=1u l=5u $ one segment
xr2 n vss vss rppd w=1u l=5u
xc1 t vss cap_cmim w=5u l=5u
.ends string
.subckt block a b t vss
xp a b vss pair
xq a b vss pair m=2
xs t vss string
* xm9 a g vss vss sg13_lv_pmos w=1u
.ends block
"""


def test_subcircuits_join_continuations_and_drop_comments():
    cells = mismatch_reach.subcircuits(NETLIST)
    assert set(cells) == {"pair", "string", "block"}
    assert [master for _, master, _ in cells["pair"]] == ["sg13_lv_nmos", "sg13_lv_nmos"]
    assert cells["pair"][1][2] == {"w": "2u", "l": "0.13u"}


def test_devices_walk_the_hierarchy_with_paths():
    cells = mismatch_reach.subcircuits(NETLIST)
    found = mismatch_reach.devices(cells, "block", "xdut")
    paths = [path for path, _, _ in found]
    assert paths == ["xdut.xp.xm1", "xdut.xp.xm2", "xdut.xq.xm1", "xdut.xq.xm2",
                     "xdut.xs.xr1", "xdut.xs.xr2"]


def test_a_multiplier_above_is_carried_to_every_device_below():
    cells = mismatch_reach.subcircuits(NETLIST)
    multipliers = {path: m for path, _, m in mismatch_reach.devices(cells, "block", "x")}
    assert multipliers["x.xp.xm1"] == "1"
    assert multipliers["x.xq.xm1"] == "2"
    assert multipliers["x.xq.xm2"] == "2"


def test_capacitors_and_commented_devices_are_not_counted():
    cells = mismatch_reach.subcircuits(NETLIST)
    models = [model for _, model, _ in mismatch_reach.devices(cells, "block", "x")]
    assert "cap_cmim" not in models
    assert "sg13_lv_pmos" not in models


def test_silicided_poly_resistors_are_counted():
    cells = mismatch_reach.subcircuits("""
.subckt unit a b vss
xr1 a m vss rppd w=2u l=4.5u b=0
xr1s m b vss rsil w=1u l=27u b=0
.ends unit
""")
    found = mismatch_reach.devices(cells, "unit", "x")
    assert [(path, model) for path, model, _ in found] == [("x.xr1", "rppd"), ("x.xr1s", "rsil")]
