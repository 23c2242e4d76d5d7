"""Split-gate modules and rail-anchored devices"""

import shutil
from pathlib import Path

import pytest

from rutile.build import build, lay_out
from rutile.modules import Frame, Rules, build_module, overlap, setback
from rutile.netlist import Device
from rutile.tech import load
from rutile.template import TemplateError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "rut_split_test"
TECH = load()
RULES, FRAME = Rules.from_tech(TECH), Frame.from_tech(TECH)


def device(kind="n", width=420):
    return Device(name="M1", model="sg13_lv_nmos", kind=kind, d="b", g="en", s="a", b="VSS", w=width, l=130)


def project(folder: Path, edit=None) -> Path:
    for name in ("templates", "xschem"):
        shutil.copytree(ROOT / name, folder / name)
    for suffix in (".sch", ".sym"):
        shutil.copy(CASES / f"{CELL}{suffix}", folder / "xschem")
    text = (CASES / f"{CELL}.toml").read_text()
    (folder / "templates" / f"{CELL}.toml").write_text(edit(text) if edit else text)
    return folder


def routed(folder: Path):
    laid = lay_out(folder / "templates" / f"{CELL}.toml", None, folder, TECH)
    score = laid.result.best.score
    print(f"{len(score.violations)} violations {sorted({m.rule for m in score.violations})}, {score.opens} opens")
    return laid, score


def test_setback_clears_a_wall_by_the_metal1_space():
    # wire half-width 80 + M1.b 180 + pad half-width 130 = 390 from the gate, against the usual 255
    extra = setback(RULES, 130)
    print(f"setback {extra} nm")
    assert extra == 390 - 255
    usual, split = build_module(RULES, device(), 1, False), build_module(RULES, device(), 1, False, split=True)
    assert split.gates[0] - split.columns[0] == split.columns[1] - split.gates[0] == 390
    assert split.width - usual.width == 2 * extra
    assert split.name.endswith(".split")


def test_split_module_never_shares_a_plain_column():
    left = build_module(RULES, device(), 1, False, split=True)
    right = build_module(RULES, Device(name="M2", model="sg13_lv_nmos", kind="n", d="c", g="x", s="b", b="VSS", w=420, l=130), 1, False)
    alone = 2 * (RULES.end + RULES.margin)
    print(f"plain overlap {overlap(RULES, left, right, contacted=False)} nm")
    assert overlap(RULES, left, right, contacted=False) == alone - RULES.contacted
    plain_left = build_module(RULES, device(), 1, False)
    assert overlap(RULES, plain_left, right, contacted=False) == alone - RULES.plain


def test_rail_anchor_puts_the_active_against_its_rail():
    assert FRAME.active_span("n", 420, 0, "rail") == (FRAME.n_floor, FRAME.n_floor + 420)
    assert FRAME.active_span("p", 420, 0, "rail") == (FRAME.p_ceiling - 420, FRAME.p_ceiling)
    assert FRAME.active_span("n", 420) == (FRAME.n_top - 420, FRAME.n_top)
    rail = build_module(RULES, device(), 1, False, anchor="rail")
    assert rail.name.endswith(".rail") and rail.width == build_module(RULES, device(), 1, False).width
    with pytest.raises(ValueError, match="anchor"):
        build_module(RULES, device(), 1, False, anchor="middle")


def test_split_columns_route_clean_between_the_rails(tmp_path):
    laid, score = routed(project(tmp_path))
    assert not score.violations and score.opens == 0

    # contacts of one column stack: the NMOS gate's below the PMOS gate's
    terminals = laid.plan.terminals
    low, high = terminals["MN1.g"].areas["Metal1"], terminals["MP1.g"].areas["Metal1"]
    print(f"NMOS contact area {low.y0}..{low.y1} nm, PMOS contact area {high.y0}..{high.y1} nm")
    assert low.y0 == FRAME.n_floor + 420 + RULES.gate_cont_active + RULES.cont // 2
    assert high.y1 == FRAME.p_ceiling - 420 - RULES.gate_cont_active - RULES.cont // 2


def test_split_columns_pass_the_kit_decks(tmp_path, capsys):
    code = build(CELL, project(tmp_path))
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0 and "drc: 0 errors over the rule sets main, sg13g2_maximal" in printed and "PASS" in printed


def test_columns_without_setback_touch_the_walls(tmp_path):
    _, score = routed(project(tmp_path, lambda text: text.replace("split = true", "split = false")))
    assert any(marker.rule == "M1.b" for marker in score.violations)


def test_channel_anchor_leaves_no_room_to_stack(tmp_path):
    _, score = routed(project(tmp_path, lambda text: text.replace('anchor = "rail"', 'anchor = "channel"')))
    assert any(marker.rule.endswith("short en/enb") for marker in score.violations)


@pytest.mark.parametrize("entry, message", [('anchor = "middle"', "anchor must be channel or rail"),
                                            ("split = 1", "split must be true or false")])
def test_bad_module_keys_stop(tmp_path, entry, message):
    key = entry.split(" =")[0]
    folder = project(tmp_path, lambda text: text.replace(
        'name = "MN1"\nanchor = "rail"\nflip = [false]\nsplit = true',
        'name = "MN1"\n' + ('flip = [false]\nsplit = true\n' if key == "anchor" else 'anchor = "rail"\nflip = [false]\n')
        + entry, 1))
    with pytest.raises(TemplateError, match=message):
        lay_out(folder / "templates" / f"{CELL}.toml", None, folder, TECH)


def test_gate_without_contact_room_stops(tmp_path):
    from rutile.route import RouteError

    # a 1.4 um NMOS, past its band, meets a 1.2 um PMOS across the channel with no room for a contact
    folder = project(tmp_path)
    sheet = folder / "xschem" / f"{CELL}.sch"
    text = sheet.read_text().replace("{name=MN1\nl=0.13u\nw=0.42u", "{name=MN1\nl=0.13u\nw=1.4u", 1)
    sheet.write_text(text.replace("{name=MP1\nl=0.13u\nw=0.42u", "{name=MP1\nl=0.13u\nw=1.2u", 1))
    with pytest.raises(RouteError, match="MN1.g takes no Metal1 wire"):
        routed(folder)
