* $title
.include $netlist
$options
.temp $temp
vvdd vdd 0 $vdd
vvss vss 0 0
$sources
xdut $nodes $cell
$loads
.save $saves
.tran $step $stop
$measures
.end
