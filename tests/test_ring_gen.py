# ----------------------------------------------------------------------------
# test_ring_gen.py   committed ring netlist against its generator
# ----------------------------------------------------------------------------

from maplock import ring_gen


def test_committed_ring_is_generated():
    assert ring_gen.TARGET.read_text() == ring_gen.text()
