"""PICTIL design scripts: kit tables, block benches and measurements."""
