import pytest

from conftest import ROOT, load_bench

regmap = load_bench("regmap", folder="tb")

LINE = ("  localparam int unsigned {name}Addr = {address}, {name}Offset = {offset}, {name}Width = {width}, "
        "{name}Count = {count}, {name}Min = 0, {name}Max = {maximum}, {name}Reset = 0, {name}Access = AccessRw;")


def field_line(name="Code", address=16, offset=0, width=8, count=16, maximum=63):
    return LINE.format(name=name, address=address, offset=offset, width=width, count=count, maximum=maximum)


def test_register_package_reads():
    fields = regmap.read_fields(ROOT / "rtl" / "overtia_pkg.sv")
    assert fields["CodeEven"].count == 16
    assert fields["CodeEven"].maximum == 63
    assert fields["Deskew"].maximum == 127
    assert fields["Train"].access == "w1"
    timeouts = regmap.read_constants(ROOT / "rtl" / "overtia_pkg.sv", "Timeout")
    assert {"Bias", "ClockRef", "Slicer", "Deskew", "Align", "IdleEntry", "Wake"} <= set(timeouts)


def test_field_values_and_lanes():
    fields = regmap.parse_fields("\n".join([field_line(), field_line("Skew", offset=8, maximum=127)]))
    code = fields["Code"]
    assert (code.address, code.offset, code.width, code.count, code.maximum) == (16, 0, 8, 16, 63)
    assert code.addresses() == list(range(16, 32))
    assert fields["Skew"].mask() == 0xFF00


def test_garbled_line_fails():
    garbled = field_line().replace("CodeWidth = 8", "CodeWidth = eight")
    with pytest.raises(regmap.RegisterMapError, match="not a number"):
        regmap.parse_fields(garbled)
    missing = field_line().replace(" CodeCount = 16,", "")
    with pytest.raises(regmap.RegisterMapError, match="not Addr, Offset"):
        regmap.parse_fields(missing)
    foreign = field_line().replace("CodeMin = 0", "OtherMin = 0")
    with pytest.raises(regmap.RegisterMapError, match="cannot read"):
        regmap.parse_fields(foreign)
    with pytest.raises(regmap.RegisterMapError, match="semicolon"):
        regmap.parse_fields(field_line().rstrip(";"))


def test_overlap_range_and_absence_fail(tmp_path):
    with pytest.raises(regmap.RegisterMapError, match="overlaps"):
        regmap.parse_fields("\n".join([field_line(), field_line("Skew", offset=4)]))
    with pytest.raises(regmap.RegisterMapError, match="outside its width"):
        regmap.parse_fields(field_line(width=6, maximum=64))
    with pytest.raises(regmap.RegisterMapError, match="no register fields"):
        regmap.parse_fields("package empty_pkg;\nendpackage\n")
    with pytest.raises(regmap.RegisterMapError, match="not found"):
        regmap.read_fields(tmp_path / "absent_pkg.sv")


def test_enums_and_sized_constants(tmp_path):
    package = ROOT / "rtl" / "overtia_pkg.sv"
    steps = regmap.read_enum(package, "step_e")
    assert steps["StepBias"] == 1 and steps["StepDeskew"] == 4
    assert regmap.read_enum(package, "reason_e")["ReasonTimeout"] == 1
    assert regmap.read_sized(package, "LaneClock") == 16
    garbled = tmp_path / "garbled_pkg.sv"
    garbled.write_text("typedef enum logic [1:0] {\n  First = 2'd0,\n  Second = two\n} order_e;\n")
    with pytest.raises(regmap.RegisterMapError, match="cannot read 'Second = two'"):
        regmap.read_enum(garbled, "order_e")
    with pytest.raises(regmap.RegisterMapError, match="no enum"):
        regmap.read_enum(garbled, "other_e")
    with pytest.raises(regmap.RegisterMapError, match="no sized constant"):
        regmap.read_sized(garbled, "LaneClock")
