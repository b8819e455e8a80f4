gds read build/gds/sietempmonitor.gds
load sietempmonitor
select top cell
port vdd use power
port vss use ground
port vout class output
foreach name {en trim4 trim3 trim2 trim1 trim0} {
    port $name class input
}
file mkdir build/lef
lef write build/lef/sietempmonitor.lef -hide
quit -noprompt
