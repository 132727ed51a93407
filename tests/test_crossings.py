from homeward_rail.crossings import margin, split_where


def test_plain_where():
    assert split_where("fast_high_rc tramp=10u") == ("fast_high_rc", "tramp=10u", "")


def test_sample_where():
    assert split_where("slow_low_rc cdomain=0.0 iload=0.0 sample 7") == ("slow_low_rc", "cdomain=0.0 iload=0.0", "worst sample")


def test_statistic_where():
    assert split_where("fast_cold_high_rc, 3sigma of 20 samples") == (
        "fast_cold_high_rc", "", "mean and 3 sigma of 20 samples")


def test_worse_end_of_window():
    row = {"min": 1.90, "max": 2.45}
    assert margin(row, 1.856) < margin(row, 2.283)
    assert margin(row, 1.856) < 0
