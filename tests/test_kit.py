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
