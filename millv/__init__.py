"""mill-vernier bench support: ngspice runs, corner headers and waveform measurements."""
