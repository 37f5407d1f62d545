# Limits without arc_error_ps
kind = "models"

[limits]
arc_error_pct = 5
reference_plain_pct = 25
