# A limit of zero cannot be a share's divisor
kind = "models"

[limits]
arc_error_pct = 5
arc_error_ps = 0
