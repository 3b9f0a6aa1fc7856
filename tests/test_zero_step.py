from benches.zero_step import worst_step


def test_the_larger_excursion_wins_in_either_order():
    assert worst_step(12.0, 3.0) == 12.0
    assert worst_step(3.0, 12.0) == 12.0


def test_a_step_that_only_falls_is_kept():
    assert worst_step(-0.5, 7.5) == 7.5
