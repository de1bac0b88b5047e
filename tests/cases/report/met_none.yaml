# Test record: no row met.
met: []
