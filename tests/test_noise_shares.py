# =============================================================================
# test_noise_shares.py   noise power by device and block
# =============================================================================

import math

import pytest

from measure import noise_shares
from measure.__main__ import main
from measure.noise_shares import SharesError

# Two PSP transistors whose device lines are not the sum of their generators,
# a bipolar whose device line is, and a top-level resistor. In power the
# devices carry 9, 16, 4 and 1 parts of 30.
UNIT = 1e-6


def printed(total=math.sqrt(30) * UNIT, pair=(3.0, 4.0), extra=""):
    first, second = pair
    return f"""onoise_total = {total:.10e}
onoise_total_n.xdut.xamp.xmp1.nsg13_hv_pmos = 7.0e-02
onoise_total_n.xdut.xamp.xmp1.nsg13_hv_pmos_flicker = 0.0
onoise_total_n.xdut.xamp.xmp1.nsg13_hv_pmos_flicker = {first * 0.6 * UNIT:.10e}
onoise_total_n.xdut.xamp.xmp1.nsg13_hv_pmos_idid = {first * 0.8 * UNIT:.10e}
onoise_total_n.xdut.xcore.xm2.nsg13_hv_pmos = 5.0e-02
onoise_total_n.xdut.xcore.xm2.nsg13_hv_pmos_idid = {second * UNIT:.10e}
onoise_total_q.xdut.xcore.xq1.xq1.qnpn13g2 = {2 * UNIT:.10e}
onoise_total_q.xdut.xcore.xq1.xq1.qnpn13g2_ic = {2 * UNIT:.10e}
onoise_total_q.xdut.xcore.xq1.xq1.qnpn13g2_ib = 0.0
onoise_total_rsupply = {1 * UNIT:.10e}
onoise_total_rsupply_thermal = {1 * UNIT:.10e}
{extra}"""


def test_generators_add_in_power_and_device_lines_count_only_alone():
    total, devices = noise_shares.parse(printed())
    assert total == pytest.approx(math.sqrt(30) * UNIT)
    assert devices["xdut.xamp.xmp1.nsg13_hv_pmos"] == pytest.approx(9 * UNIT ** 2)
    assert devices["xdut.xcore.xm2.nsg13_hv_pmos"] == pytest.approx(16 * UNIT ** 2)
    assert devices["xdut.xcore.xq1.xq1.qnpn13g2"] == pytest.approx(4 * UNIT ** 2)
    assert devices["rsupply"] == pytest.approx(UNIT ** 2)


def test_blocks_sum_their_devices_and_shares_come_largest_first():
    _, devices = noise_shares.parse(printed())
    blocks = dict(noise_shares.shares(noise_shares.by_block(devices, 2)))
    assert blocks["xdut.xcore"] == pytest.approx(100 * 20 / 30)
    assert blocks["xdut.xamp"] == pytest.approx(100 * 9 / 30)
    for pair in ((3.0, 4.0), (4.0, 3.0)):
        _, devices = noise_shares.parse(printed(pair=pair))
        order = [name for name, _ in noise_shares.shares(devices)]
        largest = "xdut.xcore.xm2.nsg13_hv_pmos" if pair[1] > pair[0] else "xdut.xamp.xmp1.nsg13_hv_pmos"
        assert order[0] == largest


def test_devices_that_miss_the_total_fail():
    with pytest.raises(SharesError, match="add up"):
        noise_shares.parse(printed(total=2 * math.sqrt(30) * UNIT))


@pytest.mark.parametrize("text, message", [
    ("onoise_total_xdut.xamp.xmp1 = 1e-6\n", "no onoise_total"),
    ("onoise_total = 1e-6\n", "no device lines"),
    ("onoise_total = 1e-6\nonoise_total_rsupply = abc\n", "not a number"),
    ("onoise_total = 1e-6\nonoise_total_rsupply 3e-7\n", "not 'onoise_total"),
    ("onoise_total = 1e-6\nonoise_total = 1e-6\n", "second onoise_total"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(SharesError, match=message):
        noise_shares.parse(text)


def test_command_prints_total_and_shares(tmp_path, capsys):
    path = tmp_path / "noise_shares.txt"
    path.write_text(printed())
    assert main(["noise_shares", "--text", str(path), "--devices", "1"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vn_total_uvrms"]) == pytest.approx(math.sqrt(30))
    assert float(lines["share_xdut_xcore_pct"]) == pytest.approx(100 * 20 / 30, rel=1e-6)
    assert float(lines["share_xdut_xcore_xm2_nsg13_hv_pmos_pct"]) == pytest.approx(100 * 16 / 30, rel=1e-6)


def test_command_fails_on_a_missing_file(tmp_path):
    assert main(["noise_shares", "--text", str(tmp_path / "none.txt")]) == 1
