# Static offset figures carry about 10 ps of settling error

The pump bench finds the zero-charge edge offset from two runs of seven reference periods each. The charge is integrated over periods 3 to 7, which is short against the servo's 100 ns reference. Two tt runs that differed only in whether the VCO gain runs came first gave -26.9 and -10.7 ps at V_lo. The bench therefore resolves the offset to about 10 ps. A longer settle would cost about 20 s a corner for every extra 25 ns.
