"""riglet: soft-error-hardened standard cells for SKY130."""
__version__ = "0.1.0"
