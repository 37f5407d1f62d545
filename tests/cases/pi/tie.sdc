create_clock -name virtual_clock -period 5.0
