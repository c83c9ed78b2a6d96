import pytest

from erleak.sim import bins
from erleak.sim import deck, netlist, runner
from erleak.errors import KitError
from erleak.measure import tables
from erleak import kit
from erleak.measure import floor

HD = "sky130_fd_sc_hd"
SG = "sg13g2_stdcell"
NFET, SPECIAL = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"

# Two bins of one length range and a subcircuit that nests the nfet, with the ss and ff sections
# calling tt
LIBRARY = """* erleak test model library
.lib tt
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
msky130_fd_pr__nfet_01v8 d g s b nshort l = {l} w = {w} nf = {nf}
{cards}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b
+ l=1 w=1
xinner d g s b sky130_fd_pr__nfet_01v8 l={l} w={w}
.ends
.subckt sky130_fd_pr__special_nfet_01v8 d g s b
.param l = 1 w = 1
msky130_fd_pr__special_nfet_01v8 d g s b plain l = {l} w = {w}
.model plain nmos level = 54
.ends
.endl tt
.lib ss
.lib "{name}" tt
.endl ss
.lib ff
.lib {name} tt
.endl ff
"""


def card(number, wmin, wmax):
    """A bin card of the nfet at l from 0.15 to 0.5 um, w in um."""
    return f".model nshort.{number} nmos lmin = 0.15e-6 lmax = 0.5e-6 wmin = {wmin}e-6\n+ wmax = {wmax}e-6"


NARROW, WIDE = card(1, 0.42, 1), card(0, 1, 7)


def written(tmp_path, monkeypatch, cards, name="models.spice"):
    """A model library of the test in place of the kit's."""
    path = tmp_path / name
    path.write_text(LIBRARY.replace("{cards}", cards).replace("{name}", name))
    monkeypatch.setenv("ERLEAK_MODEL_LIBRARY", str(path))
    return path


def one(model, **values):
    return {"X0": (model, values)}


# THE KIT'S MODELS

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_mux4_2_and_dfxtp_1_and_their_floor_devices_load(process):
    cells = ["mux4_2", "dfxtp_1"]
    for cell in cells:
        devices = {name: (model, values) for name, *_, model, values in netlist.devices(netlist.subcircuit(HD, cell))}
        assert SPECIAL in {model for model, _ in devices.values()}
        assert bins.check(HD, process, devices) == {}
    floors = {device.uid: (device.model, bins.values(device.values)) for device in deck.floor_devices(HD, cells)}
    assert bins.check(HD, process, floors) == {}
    assert bins.refusals(HD, cells, process) == {}


def test_special_nfet_floor_is_sized_inside_its_bins_and_the_others_keep_1_um():
    # special_nfet_01v8's bins hold w from 0.36 to 0.39 and 0.39 to 0.42 um at l 0.15 to 0.18 um
    sizes = {device.model: device.values for device in deck.floor_devices(HD, ["mux4_2"]) if not device.drawn}
    assert sizes == {NFET: "w=1 l=0.15", "sky130_fd_pr__pfet_01v8_hvt": "w=1 l=0.15", SPECIAL: "w=0.405 l=0.15"}


def test_size_outside_every_bin_is_refused_with_model_and_size():
    problems = bins.check(HD, "tt", one(SPECIAL, w="1", l="0.15"))
    assert problems["X0"] == (f"{SPECIAL} at w=1 um l=0.15 um is in no bin of section tt of sky130.lib.spice; "
                              "its bins at that l hold w from 0.36 to 0.42 um")
    problems = bins.check(HD, "tt", one(SPECIAL, w="0.4", l="0.5"))
    assert "at w=0.4 um l=0.5 um is in no bin" in problems["X0"] and "hold l from 0.15 to 0.18 um" in problems["X0"]


@pytest.mark.parametrize("width, loads", [("360000u", True), ("0.359", False), ("0.419", True), ("0.42", False)])
def test_special_nfet_edges_as_ngspice_takes_them(width, loads):
    # ngspice 45 loaded w=0.36 and 0.4199999 and refused 0.42 and 0.359999999 with this model library
    assert (bins.check(HD, "tt", one(SPECIAL, w=width, l="0.15")) == {}) is loads


@pytest.mark.parametrize("values, loads", [({"w": "0.78", "nf": "2"}, True), ({"w": "0.78"}, False),
                                           ({"w": "0.78", "mult": "2"}, False), ({"w": "0.39", "m": "2"}, True)])
def test_fingers_divide_the_width_and_multipliers_do_not(values, loads):
    assert (bins.check(HD, "tt", one(SPECIAL, l="0.15", **values)) == {}) is loads


def test_unknown_model_is_refused():
    problems = bins.check(HD, "tt", one("sky130_fd_pr__nfet_nokit", w="1", l="0.15"))
    assert problems["X0"] == "sky130_fd_pr__nfet_nokit is no subcircuit or model of section tt of sky130.lib.spice"
    assert "sg13_lv_nmos_nokit is no subcircuit" in bins.check(SG, "tt", one("sg13_lv_nmos_nokit", w="1u"))["X0"]


def test_sg13g2_psp_devices_have_no_bins_so_only_the_name_is_checked():
    assert bins.check(SG, "tt", one("sg13_lv_nmos", w="1000u", l="50u", ng="1")) == {}
    assert bins.refusals(SG, ["inv_8", "nand3_1", "mux2i_1"], "tt") == {}


def test_cell_with_a_device_outside_its_bins_is_refused(tmp_path, monkeypatch):
    text = netlist.subcircuit(HD, "nand3_1").text
    line = next(line for line in text.splitlines() if NFET in line)
    changed = line.replace(line.split()[6], "w=300000u")
    (tmp_path / "hd.spice").write_text(text.replace(line, changed))
    monkeypatch.setenv("ERLEAK_NETLIST_HD", str(tmp_path / "hd.spice"))
    assert bins.refusals(HD, ["nand3_1"], "tt") == {"nand3_1": (
        f"sky130_fd_sc_hd__nand3_1: {NFET} at w=0.3 um l=0.15 um is in no bin of section tt of sky130.lib.spice; "
        f"its bins at that l hold w from 0.42 to 1010 um (devices {line.split()[0]})")}


def test_cell_with_an_unknown_model_or_an_instance_of_a_cell_is_refused(tmp_path, monkeypatch):
    text = netlist.subcircuit(HD, "nand3_1").text
    (tmp_path / "hd.spice").write_text(text.replace(NFET, "sky130_fd_pr__nfet_nokit"))
    monkeypatch.setenv("ERLEAK_NETLIST_HD", str(tmp_path / "hd.spice"))
    [reason] = bins.refusals(HD, ["nand3_1"], "tt").values()
    assert reason.startswith("sky130_fd_sc_hd__nand3_1: sky130_fd_pr__nfet_nokit is no subcircuit or model")
    monkeypatch.delenv("ERLEAK_NETLIST_HD")
    [reason] = bins.refusals(HD, ["macro_sparecell"], "tt").values()
    assert reason.endswith("cell sky130_fd_sc_hd__macro_sparecell: 'Xsky130_fd_sc_hd__nand2_2_1 LO LO VGND VNB VPB VPWR "
                           "sky130_fd_sc_hd__nor2_2_1/B sky130_fd_sc_hd__nand2_2' is not a device with two or four nodes "
                           "and a model")


# TWO-TERMINAL DEVICES

RESISTOR = "sky130_fd_pr__res_generic_po"


def test_two_terminal_models_are_subcircuits_of_two_ports_and_have_no_bins():
    assert bins.models(HD, "tt").subcircuits[RESISTOR].ports == 2
    assert bins.models(HD, "tt").subcircuits["sky130_fd_pr__diode_pw2nd_05v5"].ports == 2
    assert bins.models(HD, "tt").subcircuits[NFET].ports == 4
    assert bins.check(HD, "tt", {"XR0": (RESISTOR, {"w": "480000u", "l": "45000u"}, 2)}) == {}
    assert bins.refusals(HD, ["conb_1", "diode_2", "decap_8", "fa_1"], "tt") == {}


@pytest.mark.parametrize("device, reason", [
    ((RESISTOR, {"w": "1", "l": "1"}, 4), f"{RESISTOR} takes 2 nodes in section tt of sky130.lib.spice, and the line gives it 4"),
    ((NFET, {"w": "1", "l": "0.15"}, 2), f"{NFET} takes 4 nodes in section tt of sky130.lib.spice, and the line gives it 2"),
    (("sky130_fd_pr__res_nokit", {"w": "1", "l": "1"}, 2), "sky130_fd_pr__res_nokit is no subcircuit or model of section tt"),
    ((NFET, {"w": "0.3", "l": "0.15"}, 4), f"{NFET} at w=0.3 um l=0.15 um is in no bin"),
])
def test_a_device_whose_nodes_or_model_the_library_does_not_take_is_refused(device, reason):
    assert reason in bins.check(HD, "tt", {"X0": device})["X0"]


@pytest.mark.parametrize("old, new, reason", [
    (RESISTOR, "sky130_fd_pr__res_generic_nokit", "sky130_fd_pr__res_generic_nokit is no subcircuit or model"),
    ("XR0 VGND LO", "XR0 VGND LO VPWR VGND", f"{RESISTOR} takes 2 nodes in section tt of sky130.lib.spice, and the "
                                             "line gives it 4 (devices XR0)"),
])
def test_a_conb_1_with_a_wrong_resistor_line_is_refused(tmp_path, monkeypatch, old, new, reason):
    text = netlist.subcircuit(HD, "conb_1").text
    (tmp_path / "hd.spice").write_text(text.replace(old, new, 1))
    monkeypatch.setenv("ERLEAK_NETLIST_HD", str(tmp_path / "hd.spice"))
    [found] = bins.refusals(HD, ["conb_1"], "tt").values()
    assert found.startswith("sky130_fd_sc_hd__conb_1: ") and reason in found


def test_a_cell_without_a_device_is_refused_with_its_reason():
    assert bins.refusals(SG, ["fill_1", "tiehi"], "tt") == {
        "fill_1": "sg13g2_fill_1 holds no device in sg13g2_stdcell.spice, so it has nothing to measure"}


def test_sg13g2_antenna_diodes_are_not_in_the_mos_sections():
    [reason] = bins.refusals(SG, ["antennanp"], "tt").values()
    assert "dantenna is no subcircuit or model of section mos_tt of cornerMOSlv.lib (devices XD1)" in reason


# A MODEL LIBRARY OF THE TEST

@pytest.mark.parametrize("width, loads", [("0.42", True), ("0.419", False), ("1", True), ("6.99", True), ("7", False)])
def test_bins_hold_their_lower_edge_and_not_their_upper(tmp_path, monkeypatch, width, loads):
    written(tmp_path, monkeypatch, NARROW + "\n" + WIDE)
    assert (bins.check(HD, "tt", one(NFET, w=width, l="0.15")) == {}) is loads


def test_nested_subcircuit_and_unbinned_model(tmp_path, monkeypatch):
    written(tmp_path, monkeypatch, NARROW + "\n" + WIDE)
    assert bins.check(HD, "ss", one("sky130_fd_pr__pfet_01v8_hvt", w="2", l="0.15")) == {}
    problems = bins.check(HD, "ff", one("sky130_fd_pr__pfet_01v8_hvt", w="8", l="0.15"))
    assert "sky130_fd_pr__nfet_01v8 at w=8 um l=0.15 um is in no bin" in problems["X0"]
    assert bins.check(HD, "tt", one(SPECIAL, w="100", l="100")) == {}


def test_size_that_is_no_number_is_refused(tmp_path, monkeypatch):
    written(tmp_path, monkeypatch, NARROW + "\n" + WIDE)
    assert "needs l and w as numbers" in bins.check(HD, "tt", one(NFET, w="{wide*2}", l="0.15"))["X0"]


@pytest.mark.parametrize("cards", [(card(1, 1.1, 1.2), card(0, 1.2, 7)), (card(0, 1.2, 7), card(1, 1.1, 1.2))])
def test_floor_width_is_the_middle_of_the_widest_bin_in_either_order(tmp_path, monkeypatch, cards):
    written(tmp_path, monkeypatch, "\n".join(cards))
    assert bins.floor_width(HD, NFET, 0.15) == 4.1


@pytest.mark.parametrize("cards", [(card(1, 0.2, 0.6), card(0, 0.6, 1)), (card(0, 0.6, 1), card(1, 0.2, 0.6))])
def test_floor_width_of_two_bins_as_wide_is_the_wider_one_in_either_order(tmp_path, monkeypatch, cards):
    written(tmp_path, monkeypatch, "\n".join(cards))
    assert bins.floor_width(HD, NFET, 0.15) == 0.8


def test_floor_width_stays_1_um_where_a_bin_holds_it(tmp_path, monkeypatch):
    written(tmp_path, monkeypatch, NARROW + "\n" + WIDE)
    assert bins.floor_width(HD, NFET, 0.15) == 1.0


def test_floor_width_where_no_bin_holds_the_length_is_an_error(tmp_path, monkeypatch):
    written(tmp_path, monkeypatch, NARROW + "\n" + WIDE)
    with pytest.raises(KitError, match=f"{NFET} has no width at l=0.6 that a bin holds in every section of models"):
        bins.floor_width(HD, NFET, 0.6)


def test_missing_section_include_or_garbled_bin_is_an_error(tmp_path, monkeypatch):
    written(tmp_path, monkeypatch, NARROW)
    with pytest.raises(KitError, match="models.spice has no section 'sf'"):
        bins.check(HD, "sf", one(NFET, w="1", l="0.15"))
    written(tmp_path, monkeypatch, ".include nothing.spice", "missing.spice")
    with pytest.raises(KitError, match="nothing.spice does not exist"):
        bins.check(HD, "tt", one(NFET, w="1", l="0.15"))
    written(tmp_path, monkeypatch, NARROW.replace("lmax = 0.5e-6", "lmax = half"), "garbled.spice")
    with pytest.raises(KitError, match="the model nshort.1 has bin limits that are not numbers"):
        bins.check(HD, "tt", one(NFET, w="1", l="0.15"))


# A SESSION

@pytest.mark.slow
def test_mux4_2_floor_devices_load_in_a_session(tmp_path):
    assert runner.characterize([HD], ["mux4_2"], [kit.corner("tt_025C_1v80")], tmp_path, kinds=(floor.KIND,)) == {}
    floors = tables.floors(HD, ["mux4_2"], kit.corner("tt_025C_1v80"), tmp_path).set_index(["model", "drawn"]).junction_current
    print(f"special_nfet_01v8 floor at w=0.405 um: zero area {floors[(SPECIAL, False)]:.4g} A, "
          f"drawn {floors[(SPECIAL, True)]:.4g} A per junction")
    assert 0 < floors[(SPECIAL, True)] < floors[(SPECIAL, False)]
