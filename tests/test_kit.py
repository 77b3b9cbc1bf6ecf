"""Kit paths, corner records and run folders."""

import pytest

from impedance_audit import kit


def test_corner_records_come_from_corner_mos_lv():
    records = kit.corners(kit.open_kit())
    print({name: (record.section, record.vdd, record.temperature) for name, record in records.items()})
    assert list(records) == ["tt", "ss", "ff"]
    assert [records[name].section for name in records] == ["mos_tt", "mos_ss", "mos_ff"]
    assert [records[name].vdd for name in records] == [1.20, 1.08, 1.32]
    assert [records[name].temperature for name in records] == [25.0, 125.0, -40.0]
    for record in records.values():
        assert record.liberty.is_file(), record.liberty


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner(kit.open_kit(), "typical")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.open_kit(tmp_path / "nokit")


def test_kit_without_spiceinit_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(kit.KitError, match="spiceinit"):
        kit.open_kit(tmp_path / "ihp-sg13g2")


def test_missing_section_fails(tmp_path, monkeypatch):
    models = tmp_path / "cornerMOSlv.lib"
    models.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n")
    real = kit.open_kit()
    monkeypatch.setattr(kit.Kit, "corner_models", property(lambda self: models))
    with pytest.raises(kit.KitError, match="mos_ff"):
        kit.corners(real)


def test_run_folder_holds_spiceinit_and_environment_sets_one_thread(tmp_path):
    kit_record = kit.open_kit()
    folder = kit.make_run_folder(kit_record, tmp_path / "worker")
    assert (folder / ".spiceinit").read_text() == kit_record.spiceinit.read_text()
    environment = kit.simulation_environment()
    assert environment["PDK"] == "ihp-sg13g2"
    assert environment["OMP_NUM_THREADS"] == "1" and environment["OMP_THREAD_LIMIT"] == "1"


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.open_kit()


# Kit records


def test_kit_lookup_refuses_an_unknown_kit():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'; known: ihp-sg13g2, sky130A"):
        kit.kit_record("nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.open_kit(name="nokit")


def test_sky130_record_reads_its_own_files_and_corners():
    sky130 = kit.open_kit(name="sky130A")
    records = kit.corners(sky130)
    print({name: (record.section, record.vdd, record.temperature) for name, record in records.items()})
    assert sky130.corner_models.name == "sky130.lib.spice" and sky130.corner_models.parent.name == "combined"
    assert [(record.section, record.vdd, record.temperature) for record in records.values()] == [
        ("tt", 1.80, 25.0), ("ss", 1.60, 100.0), ("ff", 1.95, -40.0)]
    for record in records.values():
        assert record.liberty.is_file(), record.liberty
    assert sky130.stdcell_spice.is_file() and sky130.lef.is_file()


def test_sky130_run_folder_takes_spinit_as_spiceinit(tmp_path):
    sky130 = kit.open_kit(name="sky130A")
    folder = kit.make_run_folder(sky130, tmp_path / "worker")
    assert sky130.spiceinit.name == "spinit"
    assert (folder / ".spiceinit").read_text() == sky130.spiceinit.read_text()
    assert "ngbehavior=hsa" in (folder / ".spiceinit").read_text()
    assert kit.simulation_environment(sky130)["PDK"] == "sky130A"


def test_records_name_their_rails_and_pair_cells_by_function():
    assert kit.IHP_SG13G2.rails == ("VDD", "VSS")
    assert kit.SKY130A.rails == ("VPWR", "VGND")
    assert kit.SKY130A.supply_nodes == {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    assert kit.IHP_SG13G2.function_of("sg13g2_nor3_2") == kit.SKY130A.function_of("sky130_fd_sc_hd__nor3_2")
    with pytest.raises(kit.KitError, match="lacks sky130_fd_sc_hd__"):
        kit.SKY130A.function_of("sg13g2_nor3_2")


def test_transistor_patterns_take_each_kit_devices_only():
    assert kit.IHP_SG13G2.transistor_pattern.fullmatch("sg13_lv_nmos")
    assert not kit.IHP_SG13G2.transistor_pattern.fullmatch("sky130_fd_pr__nfet_01v8")
    assert kit.SKY130A.transistor_pattern.fullmatch("sky130_fd_pr__pfet_01v8_hvt")
    assert not kit.SKY130A.transistor_pattern.fullmatch("sg13_lv_pmos")
