chatrim bias line currents in mission mode
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.125
rsrc src inp 1k
xload out 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim

* every nmos of the bias block is probed under the name that this run's netlist gives it,
* so the schematic and the extracted block both work; the measurement sums them by line.
* ngspice lowers the case of the command, so the script is found upwards from the run folder, not by
* the project's path; psp reports ids from whichever end it takes as drain, and sdint is -1 where that is the
* netlist's source, as extraction often has it.
.control
option numdgt=7
op
let ibias = @iref[dc]
echo "ibias = $&ibias"
foreach device `python3 -c "os = __import__('os'); __import__('runpy').run_path(next(folder for folder in (os.getcwd().rsplit('/', up)[0] for up in range(1, 16)) if os.path.isfile(folder + '/benches/netlist.py')) + '/benches/netlist.py', run_name='__main__')" probes run.sp chatrim_bias`
  let current = @{$device}[ids]
  let orientation = @{$device}[sdint]
  echo "ids $device = $&current"
  echo "sdint $device = $&orientation"
end
.endc
.end
