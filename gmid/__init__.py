"""gm/ID lookup tables and gate delays for the SKY130 devices of smidge8t."""
