from naiad import pair_stress_post

ROOT = __file__.rsplit("/tests/", 1)[0]


def test_extracted_devices_get_schematic_names():
    names = pair_stress_post.schematic_names(ROOT)
    shield = ("xpair.x7", "xpair.xn_gate", "vdda", "xpair.xn_dis")
    assert pair_stress_post.label(shield, names) == "xpair.xn.xmshield"
    main = ("xpair.x3", "topp", "xpair.xp_gate", "vip")
    assert pair_stress_post.label(main, names) == "xpair.xp.xmmain"


def test_unknown_device_keeps_its_path():
    names = pair_stress_post.schematic_names(ROOT)
    assert pair_stress_post.label(("xpair.x9", "a", "b", "c"), names) == "xpair.x9"
