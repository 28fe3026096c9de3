# Drive search and waveform measurement
