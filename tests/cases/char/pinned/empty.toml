# No probe at all
