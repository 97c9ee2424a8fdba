"""Budget and measurements of the narrowband piezo preamplifier."""
