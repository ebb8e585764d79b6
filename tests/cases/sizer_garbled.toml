[signal]
lo_frequency = 433.0
band = [400.0, 450.0
