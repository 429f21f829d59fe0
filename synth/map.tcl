set here [file dirname [info script]]
set gates {zd_inv_2 zd_nand2_2 zd_nor2_2 zd_rx_inv}

proc fail {message} {
    puts stderr "map: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# top-level groups of one kind in a Liberty text, as name and body pairs
proc liberty_groups {text kind} {
    set closes [dict create]
    set depth 0
    foreach brace [regexp -all -inline -indices {[{}]} $text] {
        set at [lindex $brace 0]
        if {[string index $text $at] eq "\{"} {
            if {$depth == 0} {
                set open $at
            }
            incr depth
        } elseif {[incr depth -1] == 0} {
            dict set closes $open $at
        } elseif {$depth < 0} {
            return -code error "unbalanced braces"
        }
    }
    if {$depth != 0} {
        return -code error "unbalanced braces"
    }

    set groups {}
    set header [string map [list KIND $kind] {(?:^|[^\w])KIND\s*\(\s*"?([^")\s]*)"?\s*\)\s*\{}]
    foreach {whole name} [regexp -all -inline -indices $header $text] {
        set open [lindex $whole 1]
        if {[dict exists $closes $open]} {
            set close [dict get $closes $open]
            lappend groups [string range $text {*}$name] [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        }
    }
    return $groups
}

proc liberty_attribute {body name} {
    # nested groups out
    while {[regsub -all {\{[^{}]*\}} $body {} body]} {}
    set pattern [string map [list NAME $name] {(?:^|[\s;])NAME\s*:\s*"?([^";]*?)"?\s*;}]
    if {[regexp $pattern $body -> value]} {
        return [string trim $value]
    }
    return ""
}

# cell name to area and pins, each pin to its direction, function and three_state
proc library_cells {path} {
    set text [read_text $path]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    if {[catch {liberty_groups $text library} libraries] || [llength $libraries] != 2} {
        fail "$path is not a Liberty library"
    }

    set cells [dict create]
    foreach {cell body} [liberty_groups [lindex $libraries 1] cell] {
        set pins [dict create]
        foreach {pin pin_body} [liberty_groups $body pin] {
            foreach attribute {direction function three_state} {
                dict set pins $pin $attribute [liberty_attribute $pin_body $attribute]
            }
        }
        dict set cells $cell [dict create area [liberty_attribute $body area] pins $pins]
    }
    return $cells
}

proc bare {expression} {
    set expression [string map {" " ""} $expression]
    while {[regexp {^\((.*)\)$} $expression -> inner]} {
        set expression $inner
    }
    return $expression
}

# tri-state buffers with an active-low enable as cell, area, data pin, enable pin and output pin,
# smallest area first
proc tri_state_buffers {cells} {
    set buffers {}
    dict for {cell info} $cells {
        set inputs {}
        dict for {pin attributes} [dict get $info pins] {
            if {[dict get $attributes direction] eq "input"} {
                lappend inputs $pin
            }
        }
        dict for {pin attributes} [dict get $info pins] {
            set data [bare [dict get $attributes function]]
            set enable [bare [dict get $attributes three_state]]
            if {$data in $inputs && $enable in $inputs && $enable ne $data
                && [string is double -strict [dict get $info area]]} {
                lappend buffers [list $cell [dict get $info area] $data $enable $pin]
            }
        }
    }
    return [lsort -real -index 1 [lsort -index 0 $buffers]]
}

if {$argc != 4} {
    fail "usage: yosys -c synth/map.tcl -- DESIGN DRIVER_LIB GATE_LIB OUT_DIR"
}
lassign $argv design driver_lib gate_lib out
set top [file rootname [file tail $design]]

# driver and gates
set driver_cells [library_cells $driver_lib]
set buffers [tri_state_buffers $driver_cells]
if {![llength $buffers]} {
    fail "$driver_lib has no tri-state buffer (a cell with an area whose output function is one input pin and whose three_state is another)"
}
lassign [lindex $buffers 0] driver area data_pin enable_pin output_pin
set gate_cells [library_cells $gate_lib]
set missing {}
foreach gate $gates {
    if {![dict exists $gate_cells $gate]} {
        lappend missing $gate
    }
}
if {[llength $missing]} {
    fail "$gate_lib has no cell [join $missing {, }]"
}
puts "map: driver $driver ($output_pin = $data_pin, on while $enable_pin is low) from $driver_lib, gates from $gate_lib"
set known [lsort -unique [concat [dict keys $driver_cells] [dict keys $gate_cells]]]

# rtl with tri-state buffers
file mkdir $out
yosys logger -nowarn {multiple conflicting drivers} -nowarn {limited support for tri-state}
yosys read_liberty -lib $driver_lib
if {$gate_lib ne $driver_lib} {
    yosys read_liberty -lib -ignore_redef $gate_lib
}
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys tribuf
yosys synth -top $top -flatten -noabc

# tri-state buffers onto the driver
yosys techmap -map $here/tbuf_map.v -D DRIVER=$driver -D DATA_PIN=$data_pin -D ENABLE_PIN=$enable_pin -D OUTPUT_PIN=$output_pin

# every buffer gets its own enable inverter, and those of one enable net merge into one
yosys opt_merge -share_all

# logic onto the gates
# abc's default mapper (&nf) crashes on a library without a buffer cell, which the own gates lack,
# so the older map command is used
yosys abc -liberty $gate_lib -dont_use zd_rx_inv -script "+strash;dch -f;map"
yosys opt_clean -purge

# every cell from the libraries
yosys write_json $out/$top.json
set types [regexp -all -inline {"type":\s*"([^"]+)"} [read_text $out/$top.json]]
set counts [dict create]
foreach {whole type} $types {
    dict incr counts $type
}
set strays {}
dict for {type count} $counts {
    if {$type ni $known} {
        lappend strays "$type ($count)"
    }
}
if {[llength $strays]} {
    fail "the mapped design holds cells of no library: [join $strays {, }]"
}
set listing [open $out/cells.txt w]
foreach type [lsort [dict keys $counts]] {
    puts $listing "$type [dict get $counts $type]"
}
close $listing
set stat_flags [list -liberty $gate_lib]
if {$gate_lib ne $driver_lib} {
    lappend stat_flags -liberty $driver_lib
}
yosys tee -q -o $out/stat.txt stat {*}$stat_flags

yosys rename $top ${top}_mapped
yosys write_verilog -noattr $out/${top}_mapped.v
yosys rename ${top}_mapped $top

# spice with the power pins of every cell on vpwr and vgnd
yosys delete =A:blackbox
yosys read_verilog -lib $here/blackboxes.v
yosys hierarchy -check -top $top
yosys write_spice -neg vgnd -pos vpwr $out/$top.spice

puts "map: [join [lmap type [lsort [dict keys $counts]] {string cat "$type [dict get $counts $type]"}] {, }]"
