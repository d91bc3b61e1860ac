import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import tables  # noqa: E402
from design.size import DeviceTable  # noqa: E402

TABLES = ROOT / "build/tables"


@pytest.fixture(scope="module")
def gmid():
    return {device: tables.read_gmid(TABLES / f"gmid_{device}.csv") for device in tables.DEVICES}


@pytest.fixture(scope="module")
def delay():
    return tables.read_delay(TABLES / "delay.csv")


def curve(rows, length, temp, vds):
    found = [row for row in rows if row["l_um"] == length and row["temp_c"] == temp and row["vds_v"] == vds]
    assert found, f"no curve at L={length}, {temp} C, VDS={vds}"
    return sorted(found, key=lambda row: row["vgs_v"])


# Computed columns on a device with a known answer

def test_thermal_voltage():
    assert tables.thermal_voltage(25.0) == pytest.approx(0.025693, rel=1e-3)


def test_inversion_coefficient():
    assert tables.inversion(30.0, 30.0, 0.0257) == 0
    assert tables.inversion(15.0, 30.0, 0.0257) == pytest.approx(2.0)
    assert tables.region(0.05) == "weak" and tables.region(2.0) == "moderate" and tables.region(20) == "strong"


def test_rows_of_an_exponential_device():
    """A device with ID = I0 exp(VGS / (n UT)) and n = 1.3 must give gm/ID = 1 / (n UT) everywhere."""
    ut = tables.thermal_voltage(25.0)
    slope = 1 / (1.3 * ut)
    gates = [k * 0.01 for k in range(41)]
    columns = {"v-sweep": gates}
    for length in tables.LENGTHS_UM:
        for vds in tables.VDS_V:
            name = tables.instance("pmos", length, vds)
            ids = [-1e-12 * math.exp(slope * gate) for gate in gates]
            columns[f"@{name}[ids]"] = ids
            columns[f"@{name}[gm]"] = [abs(i) * slope for i in ids]
            columns[f"@{name}[gds]"] = [abs(i) * 0.01 for i in ids]
            columns[f"@{name}[cgg]"] = [1e-15] * len(gates)
            columns[f"@{name}[cgsol]"] = [0.5e-15] * len(gates)
            columns[f"@{name}[cgdol]"] = [0.5e-15] * len(gates)
            columns[f"@{name}[vdss]"] = [-0.1] * len(gates)
    rows = tables.gmid_rows("pmos", 25.0, columns)
    assert len(rows) == len(gates) * len(tables.LENGTHS_UM) * len(tables.VDS_V)
    last = rows[len(gates) - 1]
    assert last["gm_id"] == pytest.approx(slope)
    assert last["gm_gds"] == pytest.approx(slope / 0.01)
    assert last["vov_v"] == pytest.approx(2 * 1.3 * ut)
    assert last["ft_hz"] == pytest.approx(last["gm_s"] / (2 * math.pi * 2e-15))
    assert last["id_w_ua_um"] == pytest.approx(last["id_a"] * 1e6 / tables.SWEEP_W_UM)
    assert last["vdsat_v"] == pytest.approx(0.1)
    assert last["region"] == "weak"


# Physics of the kit's devices

@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("length", tables.LENGTHS_UM)
@pytest.mark.parametrize("temp", tables.TEMPS_C)
def test_weak_inversion_slope(gmid, device, length, temp):
    rows = curve(gmid[device], length, temp, 0.6)
    peak = max(row["gm_id"] for row in rows)
    n = 1 / (peak * tables.thermal_voltage(temp))
    assert 1.1 <= n <= 1.6
    at_peak = max(rows, key=lambda row: row["gm_id"])
    assert at_peak["id_w_ua_um"] < 0.1
    assert rows[-1]["gm_id"] < 0.5 * peak


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("length", (0.13, 0.5, 2.0))
def test_gm_id_falls_with_temperature(gmid, device, length):
    table = DeviceTable(gmid[device])
    density = 1e-3
    values = []
    for temp in tables.TEMPS_C:
        vgs = table.solve(length, temp, "id_w_ua_um", density, vds=0.6)
        values.append(table.value(length, temp, vgs, 0.6, "gm_id"))
    cold, room, hot = values
    assert cold > room > hot
    # gm/ID in weak inversion goes as 1/T, so -40 C to 85 C is about 358 K / 233 K
    assert 1.3 < cold / hot < 1.8


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("length", tables.LENGTHS_UM)
def test_current_grows_with_vgs(gmid, device, length):
    rows = curve(gmid[device], length, 25.0, 0.6)
    densities = [row["id_w_ua_um"] for row in rows]
    assert all(b > a for a, b in zip(densities, densities[1:]))
    assert densities[-1] > 1e5 * densities[0]


def test_nmos_intrinsic_gain_grows_with_length(gmid):
    table = DeviceTable(gmid["nmos"])
    gains = {}
    for length in (0.13, 2.0):
        vgs = table.solve(length, 25.0, "gm_id", 15.0, vds=0.6)
        gains[length] = table.value(length, 25.0, vgs, 0.6, "gm_gds")
    assert gains[2.0] > 2 * gains[0.13]


@pytest.mark.parametrize("device", tables.DEVICES)
def test_gm_id_falls_with_length_at_fixed_density(gmid, device):
    """At a fixed current per width a longer channel sits deeper in inversion."""
    table = DeviceTable(gmid[device])
    values = []
    for length in (1.0, 2.0, 4.0, 8.0):
        vgs = table.solve(length, 25.0, "id_w_ua_um", 0.1, vds=0.6)
        values.append(table.value(length, 25.0, vgs, 0.6, "gm_id"))
    assert all(b < a for a, b in zip(values, values[1:]))
    assert 1.2 < values[1] / values[3] < 2.0


def test_ft_falls_with_length(gmid):
    for device in tables.DEVICES:
        table = DeviceTable(gmid[device])
        ft = [table.value(length, 25.0, 1.0, 0.6, "ft_hz") for length in (0.13, 0.5, 2.0)]
        assert ft[0] > 4 * ft[1] > 16 * ft[2]


def test_delay_table(delay):
    assert len(delay) == len(tables.TEMPS_C) * len(tables.DELAY_WN_UM) * len(tables.DELAY_LN_UM)
    for row in delay:
        assert row["tau_s"] > row["load_f"] / (row["gmn_s"] + row["gmp_s"])
        assert row["tau_late_s"] == pytest.approx(row["tau_s"], rel=0.1)
        assert 0.3 * 1.2 < row["vm_v"] < 0.7 * 1.2
    for temp in tables.TEMPS_C:
        narrow = [r for r in delay if r["temp_c"] == temp and r["ln_um"] == 0.13 and r["wn_um"] == 0.5][0]
        wide = [r for r in delay if r["temp_c"] == temp and r["ln_um"] == 0.13 and r["wn_um"] == 4.0][0]
        assert wide["tau_s"] < narrow["tau_s"]


# Missing and garbled inputs

def test_missing_table_raises(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_gmid(tmp_path / "gmid_nmos.csv")


def write_table(path, columns, rows):
    path.write_text("# test\n" + ",".join(columns) + "\n" + "".join(",".join(row) + "\n" for row in rows))


def good_row():
    return ["nmos", "0.13", "25", "0.6", "0.5", "1e-6", "0.2", "1e-5", "1e-6", "1e-15", "10", "10", "1e9",
            "0.1", "0.2", "3", "moderate"]


def test_good_table_reads(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, tables.GMID_COLUMNS, [good_row()])
    assert tables.read_gmid(path)[0]["gm_id"] == 10


def test_garbled_number_raises(tmp_path):
    path = tmp_path / "table.csv"
    row = good_row()
    row[10] = "ten"
    write_table(path, tables.GMID_COLUMNS, [row])
    with pytest.raises(tables.TableError):
        tables.read_gmid(path)


def test_short_row_raises(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, tables.GMID_COLUMNS, [good_row()[:8]])
    with pytest.raises(tables.TableError):
        tables.read_gmid(path)


def test_missing_column_raises(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, tables.GMID_COLUMNS[:-1], [good_row()[:-1]])
    with pytest.raises(tables.TableError):
        tables.read_gmid(path)


def test_empty_table_raises(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, tables.DELAY_COLUMNS, [])
    with pytest.raises(tables.TableError):
        tables.read_delay(path)


def test_garbled_wrdata_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  @a[ids]\n 0.0 1e-9\n 0.1\n")
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path)
    path.write_text(" v-sweep  @a[ids]\n 0.0 nonsense\n")
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path)
