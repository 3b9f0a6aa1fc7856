from benches.startup import settle_time, worst


def test_settling_counts_from_the_last_supply():
    assert settle_time(6.5, 1.5e-6, 0.1) == 5.0


def test_an_unlocked_run_never_settles():
    assert settle_time(6.5, 0.0, 12.0) > 1e3


def test_the_later_order_wins_either_way():
    assert worst(4.0, 7.0) == 7.0
    assert worst(7.0, 4.0) == 7.0
