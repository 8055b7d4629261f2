yosys -import

if {$argc != 3} {
    error "usage: yosys -c map.tcl -- LIBERTY DESIGN NETLIST"
}
lassign $argv liberty design netlist

# READ
read_liberty -lib $liberty
read_verilog $design

# SYNTHESISE
synth -top comparator
flatten

# MAP
abc -liberty $liberty
opt_clean

# CHECK CELLS
select -assert-none {t:$_*}
select -assert-none comparator/c:* =A:blackbox %C %d
select -assert-min 1 comparator/c:*
stat -liberty $liberty

# WRITE
write_verilog -noattr $netlist

set count [lindex [tee -q -s result.string select -count comparator/c:*] 0]
puts "mapped cells: $count"
