# Co-simulation library came out as a hidden `.so`

vlnggen names its library and object folder after the first source that ends in `.v`. Our
sources are `.sv`, so the base name was empty and the first build wrote `build/cosim/.so`
and `_obj_dir`, which no deck would find. The script also quits with status 0 when Verilator
fails, so make saw no error either way.

`make cosim` now passes the wrapper through a link `build/cosim/pdd_ctrl_cosim.v`, which gives
`pdd_ctrl_cosim.so`, and the rule fails unless that file exists afterwards.
