# Kit bins that fail

Two device sizes stopped ngspice. Plain `pfet_01v8` and `nfet_01v8` at W = 0.42 um and L = 20 um fail the BSIM parameter check at ss (`Pclm is not positive`), so the long narrow devices use W = 0.5 um. An lvt device at exactly L = 20.2 um found no model bin when signoff wrote the netlist, so the long M4 segments use L = 20 um.
