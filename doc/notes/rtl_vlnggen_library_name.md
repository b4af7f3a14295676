# Library name from vlnggen with SystemVerilog sources

`ngspice vlnggen` names the library after the first source whose name ends in `.v`. With only `.sv` sources the name is empty, so the build writes `.so` and `_obj_dir` in the working folder instead of `verilated.so`. The build must run in its own folder and rename `.so` (benches/loop_behavioural.py renames it to hanvern_cosim.so).

The arguments for Verilator must follow `--` (`ngspice vlnggen -- --top-module hanvern_cosim ...`). Without it ngspice reads options such as `-Wno-fatal` as its own and no library is built, while the exit status is still 0.
