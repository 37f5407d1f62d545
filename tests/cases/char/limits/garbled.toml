# An unterminated table header
[limits
arc_error_pct = 5
