[models]
waveform = [[0, 0], [1, 1]]
# ÿþ€ not UTF-8
