"""Layout primitives for the SKY130 SPAD row."""
