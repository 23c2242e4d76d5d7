"""Template reader"""

import shutil
from pathlib import Path

import pytest

from rutile.netlist import parse
from rutile.template import TemplateError, cell_of, read

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "templates" / "rut_maj3_1.toml"
NETLIST = parse((ROOT / "tests" / "cases" / "rut_maj3_1.spice").read_text())["rut_maj3_1"]


def variant(tmp_path, old, new):
    text = TEMPLATE.read_text()
    assert old in text, f"fixture text {old!r} is not in the template"
    path = tmp_path / "rut_maj3_1.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_reads_every_section():
    print("reading the rut_maj3_1 template against its netlist")
    template = read(TEMPLATE, NETLIST)
    assert template.cell == "rut_maj3_1" and template.seed == 7
    assert set(template.devices) == set(NETLIST.devices)
    assert template.root == "MN1"
    assert template.tree["MN1"] == {"above": "MP1", "right": "MN2"}
    assert {p.net for p in template.pins} == {"A", "B", "C", "Y"}
    assert template.net_class("yb") == "sensitive"
    assert any(p.layer == "GatPoly" for p in template.paths)
    assert template.genetic["population"] > 0 and template.routing["generations"] > 0


def test_unknown_section_fails(tmp_path):
    print("an unknown section must fail")
    path = variant(tmp_path, "[genetic]", "[placement]\nx = 1\n\n[genetic]")
    with pytest.raises(TemplateError, match="unknown section placement"):
        read(path, NETLIST)


def test_device_missing_from_schematic_fails(tmp_path):
    print("a template device the schematic lacks must fail")
    path = variant(tmp_path, '[[device]]\nname = "MN1"', '[[device]]\nname = "MN9"\n[[device]]\nname = "MN1"')
    with pytest.raises(TemplateError, match="MN9 is not in the schematic"):
        read(path, NETLIST)


def test_schematic_device_missing_from_template_fails(tmp_path):
    print("a schematic device the template lacks must fail")
    path = variant(tmp_path, '[[device]]\nname = "MP6"\n', "")
    with pytest.raises(TemplateError, match="schematic device MP6 is not in the template"):
        read(path, NETLIST)


def test_garbled_toml_fails(tmp_path):
    print("garbled TOML must fail")
    path = variant(tmp_path, "seed = 7", "seed = = 7")
    with pytest.raises(TemplateError, match="garbled TOML"):
        read(path, NETLIST)


def test_missing_template_fails(tmp_path):
    print("a missing template must fail")
    with pytest.raises(TemplateError, match="missing template"):
        read(tmp_path / "absent.toml", NETLIST)


def test_missing_netlist_fails(tmp_path):
    print("a template whose schematic was never exported must fail")
    with pytest.raises(TemplateError, match="rutile schem"):
        read(TEMPLATE, tmp_path / "absent.spice")


def test_tree_with_two_roots_fails(tmp_path):
    print("a tree that leaves a node unreached must fail")
    path = variant(tmp_path, 'MN5 = { right = "MN6" }\n', "")
    with pytest.raises(TemplateError, match="one root"):
        read(path, NETLIST)


def test_path_on_unknown_layer_fails(tmp_path):
    print("a path on a layer the generator does not route must fail")
    path = variant(tmp_path, 'layer = "GatPoly"', 'layer = "Metal5"')
    with pytest.raises(TemplateError, match="Metal5"):
        read(path, NETLIST)


def test_fraction_out_of_cell_fails(tmp_path):
    print("a pin outside the cell must fail")
    text = TEMPLATE.read_text()
    start = text.index("[[pin]]")
    line = text.index("x = ", start)
    end = text.index("\n", line)
    path = tmp_path / "rut_maj3_1.toml"
    path.write_text(text[:line] + "x = 1.5" + text[end:])
    with pytest.raises(TemplateError, match="not a fraction"):
        read(path, NETLIST)


@pytest.mark.parametrize("copy", ["0", "true", '"1"'])
def test_net_copy_must_be_a_count(tmp_path, copy):
    print(f"net copy = {copy} must fail")
    path = variant(tmp_path, 'name = "yb"\n', f'name = "yb"\ncopy = {copy}\n')
    with pytest.raises(TemplateError, match="net yb: copy must be a count of 1 or more"):
        read(path, NETLIST)


@pytest.mark.parametrize("seed", ["-1", "true", "false", "1.5", '"3"'])
def test_seed_that_is_not_a_whole_number_of_zero_or_more_fails(tmp_path, seed):
    print(f"seed = {seed} must fail")
    path = variant(tmp_path, "seed = 7", f"seed = {seed}")
    with pytest.raises(TemplateError, match="seed must be a whole number of 0 or more"):
        read(path, NETLIST)


def test_seed_zero_is_kept(tmp_path):
    template = read(variant(tmp_path, "seed = 7", "seed = 0"), NETLIST)
    assert template.seed == 0 and template.seed is not False


FLOP_TOP = """.subckt rut_tmrdff_1 CLK D Q VDD VSS
x1 CLK D z1 VDD VSS rut_tmrdff_copy
x2 CLK D z2 VDD VSS rut_tmrdff_copy
x3 CLK D z3 VDD VSS rut_tmrdff_copy
x4 z3 z2 z1 Q VDD VSS rut_maj3_1
.ends
"""


@pytest.mark.parametrize("seed", ["-1", "true"])
def test_instance_seed_that_is_not_a_whole_number_fails(tmp_path, seed):
    print(f"an instance with seed = {seed} must fail")
    text = (ROOT / "templates" / "rut_tmrdff_1.toml").read_text()
    old = 'name = "x2"\ntemplate = "rut_tmrdff_copy"\nseed = 1\n'
    assert old in text
    shutil.copytree(ROOT / "templates", tmp_path / "templates")
    path = tmp_path / "templates" / "rut_tmrdff_1.toml"
    path.write_text(text.replace(old, old.replace("seed = 1", f"seed = {seed}"), 1))
    with pytest.raises(TemplateError, match="instance x2: seed must be a whole number of 0 or more"):
        read(path, parse(FLOP_TOP)["rut_tmrdff_1"])


def test_flop_top_reads_with_its_seeds():
    template = read(ROOT / "templates" / "rut_tmrdff_1.toml", parse(FLOP_TOP)["rut_tmrdff_1"])
    assert [spec.seed for spec in template.instances] == [1, 1, 1, 7]
    assert template.left_sites == 2


PIN_Y = '[[pin]]\nnet = "Y"\nx = 0.88411\ny = 0.46296\nwidth = 0.71\nheight = 0.35\n'


def test_pin_takes_its_pad_size():
    template = read(TEMPLATE, NETLIST)
    sizes = {pin.net: pin.size for pin in template.pins}
    print(f"pad sizes {sizes}")
    assert sizes == {"A": (), "B": (), "C": (), "Y": (0.71, 0.35)}


@pytest.mark.parametrize("size", ["width = 0.71\n", "width = 0.71\nheight = 0\n", 'width = 0.71\nheight = "0.35"\n',
                                  "width = -0.71\nheight = 0.35\n", "width = true\nheight = 0.35\n"])
def test_pin_pad_needs_both_lengths_above_zero(tmp_path, size):
    print(f"pin Y with {size!r} must fail")
    path = variant(tmp_path, PIN_Y, PIN_Y.replace("width = 0.71\nheight = 0.35\n", size))
    with pytest.raises(TemplateError, match="pin Y: width and height must both be lengths in um above 0"):
        read(path, NETLIST)


def test_pin_with_an_unknown_key_fails(tmp_path):
    path = variant(tmp_path, PIN_Y, PIN_Y + "depth = 1\n")
    with pytest.raises(TemplateError, match="pin Y: unknown key depth"):
        read(path, NETLIST)


def test_left_sites_default_to_none():
    assert read(TEMPLATE, NETLIST).left_sites == 0


@pytest.mark.parametrize("sites", ["-1", "true", "1.5"])
def test_left_sites_that_are_not_a_count_fail(tmp_path, sites):
    print(f"left_sites = {sites} must fail")
    path = variant(tmp_path, "seed = 7", f"seed = 7\nleft_sites = {sites}")
    with pytest.raises(TemplateError, match="left_sites must be a whole number of 0 or more"):
        read(path, NETLIST)


PIN_C = '[[pin]]\nnet = "C"\nx = 0.39844\ny = 0.46296\n\n'


def test_path_to_a_missing_pin_names_the_port(tmp_path):
    print("a path ending on the pin of a port without [[pin]] must name the port")
    path = variant(tmp_path, PIN_C, "")
    with pytest.raises(TemplateError, match=r"ends on the pin of port C, but the template has no \[\[pin\]\] for C"):
        read(path, NETLIST)


def test_second_pin_of_a_port_fails(tmp_path):
    path = variant(tmp_path, PIN_C, PIN_C + PIN_C)
    with pytest.raises(TemplateError, match=r"port C has two \[\[pin\]\] entries"):
        read(path, NETLIST)


def test_cell_that_differs_from_the_file_name_names_both(tmp_path):
    path = variant(tmp_path, 'cell = "rut_maj3_1"', 'cell = "rut_maj3_9"')
    with pytest.raises(TemplateError, match="names the cell 'rut_maj3_9', but its file is named for rut_maj3_1"):
        read(path, NETLIST)
    with pytest.raises(TemplateError, match="rut_maj3_9"):
        cell_of(path)
