"""ngspice runs, netlists, waveforms, measurements, device headroom and gate netlists of indoorlinkpa."""
