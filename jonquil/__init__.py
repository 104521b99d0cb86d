"""jonquil-touch measurement and loop code."""
