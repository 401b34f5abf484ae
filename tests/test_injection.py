import unittest

import numpy as np

import tests.context
import injection

PERIOD = 1 / 1.2e9


def offset(centred, detuning, edge, sense):
    return centred + sense * np.arcsin(detuning / edge) * PERIOD / (2 * np.pi)


class Side(unittest.TestCase):
    def test_edge_of_the_upper_side(self):
        side = injection.Side(0.016, offset(-4e-12, 0.016, 0.034, 1), -4e-12, PERIOD)
        self.assertAlmostEqual(side.edge, 0.034, places=9)

    def test_lower_side_in_either_sense(self):
        for sense in (1, -1):
            side = injection.Side(-0.016, offset(6e-12, -0.016, 0.024, sense), 6e-12, PERIOD)
            self.assertAlmostEqual(side.edge, -0.024, places=9)

    def test_update_moves_the_edge(self):
        side = injection.Side(0.016, offset(0.0, 0.016, 0.020, 1), 0.0, PERIOD)
        side.update(0.022, offset(0.0, 0.022, 0.025, 1))
        self.assertAlmostEqual(side.edge, 0.025, places=9)


if __name__ == "__main__":
    unittest.main()
