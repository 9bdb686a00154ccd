[[spec]]
name = "rise"
figure = "step.rise_ns"
max = 150
unit = "ns"

[[spec]]
name = "two_tone"
figure = "model.two_tone_rms_mv"
max = 50
unit = "mV"
stretch = true
