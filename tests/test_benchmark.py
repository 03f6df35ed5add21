import pytest

from segora import benchmark, gmid
from segora.errors import SegoraError


def test_table_points_by_hand():
    # 3 widths x 6 lengths x 2 VSB instances, VGS -0.6 to 1.8 V and VDS 0 to 1.8 V in 25 mV steps
    assert benchmark.table_points() == 36 * 97 * 73 == 254_916
    assert len(gmid.instances(benchmark.DEVICE)) == 36


def test_summary_by_hand():
    result = {"points": 16, "sweep_seconds": 8.0, "point_seconds": 160.0, "table_points": 200_000,
              "table_seconds": 20.0}
    lines = benchmark.summary(result)
    # 10 s a point for one process a point, 100 us a point in the table run
    assert "(100 us a point)" in lines[0]
    assert "(10.00 s a point, ratio 20.0)" in lines[1]
    assert lines[2].endswith("ratio 100000")


@pytest.mark.parametrize("current, fails", [(1.0009e-6, False), (0.9991e-6, False), (1.0011e-6, True),
                                            (0.9989e-6, True), (-1e-6, True)])
def test_point_against_the_sweep(current, fails):
    if fails:
        with pytest.raises(SegoraError, match="where the sweep gave"):
            benchmark.agree("point00", current, 1e-6)
    else:
        benchmark.agree("point00", current, 1e-6)


def test_point_against_a_zero_sweep_fails():
    with pytest.raises(SegoraError, match="where the sweep gave 0 A"):
        benchmark.agree("point00", 0.0, 0.0)
