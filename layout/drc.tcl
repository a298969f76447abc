# Magic's full DRC on the written GDS, as signoff reads it

gds read sum_mirror.gds
load sum_mirror
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
  puts "DRC: [llength $boxes] $why"
  incr total [llength $boxes]
}
puts "DRC total $total"
quit -noprompt
