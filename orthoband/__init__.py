"""orthoband-lna measurement extractors."""
