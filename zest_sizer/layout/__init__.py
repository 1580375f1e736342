"""Layout generation from the kit's SG13_dev PCells plus our own routing (klayout.db)."""
