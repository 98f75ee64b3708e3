def pytest_configure(config):
    config.addinivalue_line("markers", "extracted: needs the named extraction of the drawn core (make extracted)")
