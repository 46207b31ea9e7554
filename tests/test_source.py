import numpy as np
import pytest

from fumir import source


@pytest.mark.parametrize("lead", [0.5e-9, 17e-9, 33e-9])
def test_a_ripple_edge_leads_every_clock_edge(lead):
    start = 4.7e-6
    clock_middles = source.clock_delay(start) + source.CLOCK_EDGE / 2 + np.arange(1, 40) * source.CLOCK_PERIOD
    ripple_middles = source.ripple_edges(source.ripple_delay(start, lead=lead), 10e-6) + source.RIPPLE_EDGE / 2
    for middle in clock_middles:
        nearest = ripple_middles[np.argmin(np.abs(ripple_middles - (middle - lead)))]
        assert nearest == pytest.approx(middle - lead, abs=1e-12)


def test_clock_rises_in_the_middle_of_each_bit():
    start = 4.7e-6
    first = source.clock_delay(start)
    assert ((start + source.CLOCK_PERIOD / 2) - first) % source.CLOCK_PERIOD == pytest.approx(0, abs=1e-15)
