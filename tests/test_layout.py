from layout.bgr_core import COLUMNS, PITCH_X, PITCH_Y, RING, ROWS, centroids, placement


def test_counts():
    assert {role: count for role, (count, _, _) in centroids(placement()).items()} == {"Q1": 24, "Q2": 192, "D": 168}


def test_outer_rings_are_dummies():
    roles = placement()
    for (row, col), role in roles.items():
        if min(row, col, ROWS - 1 - row, COLUMNS - 1 - col) < RING:
            assert role == "D", (row, col)


def test_common_centroid():
    found = centroids(placement())
    _, q1_x, q1_y = found["Q1"]
    _, q2_x, q2_y = found["Q2"]
    assert abs(q1_x - q2_x) < PITCH_X / 10
    assert abs(q1_y - q2_y) < PITCH_Y / 10


def test_q1_half_turn():
    q1 = {place for place, role in placement().items() if role == "Q1"}
    assert q1 == {(ROWS - 1 - row, COLUMNS - 1 - col) for row, col in q1}


def test_q1_spread():
    q1 = [place for place, role in placement().items() if role == "Q1"]
    for row in range(RING, ROWS - RING):
        assert sum(1 for place in q1 if place[0] == row) == 2, row
    for col in range(RING, COLUMNS - RING):
        assert any(place[1] == col for place in q1), col
