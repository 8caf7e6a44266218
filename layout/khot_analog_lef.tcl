# lef abstract of khot_analog, run by magic from the project root

gds read build/layout/khot_analog.gds
load khot_analog

# port kinds; the selection needs a box even without a window
select top cell
box values 0 0 0 0
foreach {name use class} {
  vdda power inout
  vddd power inout
  vss ground inout
  enable signal input
  sel_in signal input
  run_in signal input
  mon_in signal input
  osc_out signal output
} {
  findlabel $name
  select area label
  port use $use
  port class $class
}

# layout/lef_obstruct.py then obstructs every routing layer over the whole macro
lef write build/layout/khot_analog_magic.lef -hide
quit -noprompt
