# Model: loading the Verilog-A models

OpenVAF rejected the ring's edge-rate parameter when it was named `slew`, because `slew` is a keyword of Verilog-AMS. The parameter is called `slope`.

ngspice 45 loads OSDI files with `pre_osdi` in the deck's `.control` section, before the netlist is parsed. The `pre_` commands run outside any `if` block, so a deck cannot choose the OSDI path from a variable. The behavioural deck loads `build/osdi/ring.osdi` and `build/osdi/filter.osdi` by paths relative to the project root, and must be run from there. The output folder is passed with `ngspice -b -D rundir=FOLDER`, and the deck writes to build/behavioural when no folder is given. Variable names given with `-D` must be lower case.

The edge-time reader expects wrdata's time and value pairs and no header, so the deck sets neither `wr_singlescale` nor `wr_vecnames`.
