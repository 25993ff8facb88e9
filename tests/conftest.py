"""pytest set-up for the trim tests: the marker of the tests that start ngspice."""


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: starts ngspice (no PDK needed); fails when ngspice is missing")
