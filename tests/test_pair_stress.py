from naiad import pair_stress_post

ROOT = __file__.rsplit("/tests/", 1)[0]


def test_extracted_devices_get_schematic_names(monkeypatch):
    monkeypatch.chdir(ROOT)
    names = pair_stress_post.schematic_names()
    shield = ("xpair.x7", "xpair.xn_gate", "vdda", "xpair.xn_dis")
    assert pair_stress_post.label(shield, names) == "xpair.xn.xmshield"
    main = ("xpair.x3", "topp", "xpair.xp_gate", "vip")
    assert pair_stress_post.label(main, names) == "xpair.xp.xmmain"


def test_unknown_device_keeps_its_path(monkeypatch):
    monkeypatch.chdir(ROOT)
    names = pair_stress_post.schematic_names()
    assert pair_stress_post.label(("xpair.x9", "a", "b", "c"), names) == "xpair.x9"
