# ----------------------------------------------------------------------------------------------
# conftest.py  pytest markers of the project's tests
# ----------------------------------------------------------------------------------------------


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the extracted netlists"
                            " (make extract first)")
