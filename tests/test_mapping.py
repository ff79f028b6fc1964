import pytest

from elm_shield import mapping

RTL = "tests/cases/tie_fanout.v"
ARGUMENTS = [RTL, "--top", "tie_fanout", "--constant", "high=1", "--constant", "low=0", "--fanned", "copies=a"]


def without_cell(text, name):
    """A Liberty text with one cell group cut out."""
    start = text.index(f"  cell ({name})")
    depth = 0
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0 and text[end] == "}":
            return text[:start] + text[end + 1:]
    raise ValueError(f"cell {name} is not closed")


def module(cells, ports):
    return {"cells": cells, "ports": ports}


PINS = {"BUF_X2": {"A": "input", "X": "output"}, "TIEHI": {"L_HI": "output"}, "TIELO": {"L_LO": "output"}}
PORTS = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
         "high": {"direction": "output", "bits": [4]}, "low": {"direction": "output", "bits": [5]},
         "copy": {"direction": "output", "bits": [6]}}
TIES = {"t1": {"type": "TIEHI", "connections": {"L_HI": [4]}}, "t0": {"type": "TIELO", "connections": {"L_LO": [5]}}}


def test_library_maps_ties_and_buffers(capsys):
    assert mapping.main(ARGUMENTS) == 0
    assert "16 BUF_X2, 1 TIEHI, 1 TIELO" in capsys.readouterr().out


def test_constant_of_the_wrong_level_fails(capsys):
    arguments = [word.replace("high=1", "high=0") for word in ARGUMENTS]
    assert mapping.main(arguments) == 1
    assert "high bit" in capsys.readouterr().err


def test_library_without_a_tie_fails(tmp_path, capsys):
    library = tmp_path / "no_tiehi.lib"
    library.write_text(without_cell(open(mapping.TYPICAL).read(), "TIEHI"))
    assert mapping.main(ARGUMENTS + ["--liberty", str(library)]) == 1
    assert "high is used but has no driver" in capsys.readouterr().err


def test_missing_rtl_fails(capsys):
    assert mapping.main(["tests/cases/none.v"] + ARGUMENTS[1:]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_liberty_fails(tmp_path, capsys):
    library = tmp_path / "garbled.lib"
    library.write_text(open(mapping.TYPICAL).read().replace("cell (BUF_X2) {", "cell (BUF_X2) {{", 1))
    assert mapping.main(ARGUMENTS + ["--liberty", str(library)]) == 1
    assert capsys.readouterr().err


@pytest.mark.parametrize("source, wanted", [(2, []), (3, ["copy bit 6 is buffered from bit 3, not from a"])])
def test_buffer_must_take_the_named_input(source, wanted):
    cells = TIES | {"b1": {"type": "BUF_X2", "connections": {"A": [source], "X": [6]}}}
    netlist = mapping.Netlist(module(cells, PORTS), PINS)
    assert mapping.check(netlist, {"high": 1, "low": 0}, {"copy": "a"}) == wanted


def test_tie_of_the_other_sense_fails():
    cells = {"t1": {"type": "TIELO", "connections": {"L_LO": [4]}}, "t0": {"type": "TIEHI", "connections": {"L_HI": [5]}},
             "b1": {"type": "BUF_X2", "connections": {"A": [2], "X": [6]}}}
    netlist = mapping.Netlist(module(cells, PORTS), PINS)
    assert mapping.check(netlist, {"high": 1, "low": 0}, {"copy": "a"}) == [
        "high bit 4 is not driven by TIEHI.L_HI", "low bit 5 is not driven by TIELO.L_LO"]


def test_cell_outside_the_library_fails():
    cells = TIES | {"k1": {"type": "sg13g2_buf_1", "connections": {"A": [2], "X": [6]}}}
    with pytest.raises(mapping.MappingError, match="sg13g2_buf_1, which the library does not hold"):
        mapping.Netlist(module(cells, PORTS), PINS)


def test_output_with_two_drivers_fails():
    cells = TIES | {"b1": {"type": "BUF_X2", "connections": {"A": [2], "X": [4]}}}
    with pytest.raises(mapping.MappingError, match="two drivers"):
        mapping.Netlist(module(cells, PORTS), PINS)


# REGISTERS
REGISTERS = ["tests/cases/reset_register.v", "--top", "reset_register", "--clock", "clk",
             "--register", "q=d,rst_n", "--register", "r=e,1"]


def without_flip_flop(text):
    return without_cell(text, mapping.FLOP[0]) if f"  cell ({mapping.FLOP[0]})" in text else text


def with_group(text, group):
    """A Liberty text with one more cell group before its library's closing brace."""
    end = text.rstrip().rindex("}")
    return text[:end] + group + "}\n"


@pytest.mark.xfail(strict=True, reason="listed miss: the built Liberty has no DICE_DFFR_X1 until the cell is drawn and characterised")
def test_registers_map_onto_the_dice_flip_flop(capsys):
    assert mapping.main(REGISTERS) == 0
    assert "8 DICE_DFFR_X1, 4 TIEHI" in capsys.readouterr().out


def test_library_without_the_flip_flop_fails(tmp_path, capsys):
    library = tmp_path / "no_flop.lib"
    library.write_text(without_flip_flop(open(mapping.TYPICAL).read()))
    assert mapping.main(REGISTERS + ["--liberty", str(library)]) == 1
    assert "$_DFF_PN0_) cannot be legalized" in capsys.readouterr().err


def test_kit_flip_flop_in_the_library_fails(tmp_path, capsys):
    library = tmp_path / "kit_flop.lib"
    library.write_text(with_group(without_flip_flop(open(mapping.TYPICAL).read()), open("tests/cases/kit_flop.lib").read()))
    assert mapping.main(REGISTERS + ["--liberty", str(library)]) == 1
    err = capsys.readouterr().err
    assert "is the kit cell sg13g2_dfrbp_1" in err
    assert "0 DICE_DFFR_X1 for 8 register bits" in err


def test_register_without_a_clock_fails(capsys):
    assert mapping.main([word for word in REGISTERS if word not in ("--clock", "clk")]) == 1
    assert "--register needs --clock" in capsys.readouterr().err


FLOP_PINS = PINS | {"DICE_DFFR_X1": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                    "DICE_LATCH_X1": {"D": "input", "GATE": "input", "Q": "output"},
                    "sg13g2_dfrbp_1": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output", "Q_N": "output"}}
FLOP_PORTS = {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
              "d": {"direction": "input", "bits": [4, 5]}, "q": {"direction": "output", "bits": [6, 7]},
              "e": {"direction": "input", "bits": [8]}, "r": {"direction": "output", "bits": [9]}}
FLOP_REGISTERS = {"q": ("d", "rst_n"), "r": ("e", None)}
STORAGE = {"DICE_DFFR_X1", "DICE_LATCH_X1", "sg13g2_dfrbp_1"}


def flop(data, output, reset, clock=2, cell="DICE_DFFR_X1"):
    return {"type": cell, "connections": {"CLK": [clock], "D": [data], "RESET_B": [reset], "Q": [output]}}


def registers(**changes):
    cells = {"f0": flop(4, 6, 3), "f1": flop(5, 7, 3), "f2": flop(8, 9, 10), "t1": {"type": "TIEHI", "connections": {"L_HI": [10]}}}
    return mapping.Netlist(module(cells | changes, FLOP_PORTS), FLOP_PINS)


def test_registers_as_wanted_pass():
    assert mapping.check(registers(), {}, {}, "clk", FLOP_REGISTERS, STORAGE) == []


@pytest.mark.parametrize("changes, wanted", [
    ({"t1": {"type": "TIELO", "connections": {"L_LO": [10]}}}, ["no TIEHI in the netlist", "f2.RESET_B is not held high by TIEHI.L_HI"]),
    ({"f2": flop(8, 9, 3)}, ["f2.RESET_B is not held high by TIEHI.L_HI"]),
    ({"f0": flop(4, 6, 10)}, ["f0.RESET_B is not on rst_n"]),
    ({"f0": flop(5, 6, 3), "f1": flop(4, 7, 3)}, ["f0.D is not on bit 0 of d", "f1.D is not on bit 1 of d"]),
    ({"f1": flop(5, 7, 3, clock=3)}, ["f1.CLK is not on clk"]),
])
def test_register_wired_wrongly_fails(changes, wanted):
    assert mapping.check(registers(**changes), {}, {}, "clk", FLOP_REGISTERS, STORAGE) == wanted


def test_register_from_a_latch_fails():
    netlist = registers(f1={"type": "DICE_LATCH_X1", "connections": {"D": [5], "GATE": [2], "Q": [7]}})
    assert mapping.check(netlist, {}, {}, "clk", FLOP_REGISTERS, STORAGE) == [
        "q bit 7 is not driven by DICE_DFFR_X1.Q", "2 DICE_DFFR_X1 for 3 register bits", "f1 is a DICE_LATCH_X1, not a DICE_DFFR_X1"]


def test_kit_flip_flop_in_the_netlist_fails():
    kit = flop(5, 7, 3, cell="sg13g2_dfrbp_1")
    kit["connections"]["Q_N"] = [11]
    assert mapping.check(registers(f1=kit), {}, {}, "clk", FLOP_REGISTERS, STORAGE) == [
        "f1 is the kit cell sg13g2_dfrbp_1", "q bit 7 is not driven by DICE_DFFR_X1.Q", "2 DICE_DFFR_X1 for 3 register bits",
        "f1 is a sg13g2_dfrbp_1, not a DICE_DFFR_X1"]


def test_kit_cell_outside_the_library_fails():
    pins = {name: pins for name, pins in FLOP_PINS.items() if not name.startswith(mapping.KIT_PREFIX)}
    with pytest.raises(mapping.MappingError, match="sg13g2_dfrbp_1, which the library does not hold"):
        mapping.Netlist(module({"f0": flop(4, 6, 3, cell="sg13g2_dfrbp_1")}, FLOP_PORTS), pins)
