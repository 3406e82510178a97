set LIBRARY sky130
set DEVICES {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

# One gate contact row above the channel, as our own device draws it.
# Vias, coverages and ring contacts stay at the generator's defaults.
set CONTACTS {topc 1 botc 0}
set VARIANTS {bare 0 ring 1}

proc fail {message} {
    puts stderr "magic_gencell: $message"
    exit 2
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run with MAGIC_GENCELL_REQUEST and MAGIC_GENCELL_RESULT naming the files"
    }
    return $::env($name)
}

# REQUEST

proc read_request {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read the request: $handle"
    }
    set devices {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {}} {
            continue
        }
        if {[llength $fields] != 5} {
            fail "$path line $number: expected 'name device w l nf', read '$line'"
        }
        lassign $fields name device w l nf
        if {$device ni $::DEVICES} {
            fail "$path line $number: device $device is not one of $::DEVICES"
        }
        if {![string is double -strict $w] || ![string is double -strict $l] || ![string is integer -strict $nf]} {
            fail "$path line $number: w, l and nf must be numbers, read '$line'"
        }
        lappend devices [list $name $device $w $l $nf]
    }
    close $handle
    if {$devices eq {}} {
        fail "$path holds no device"
    }
    return $devices
}

# PLACEMENT

proc place {index name device w l nf variant guard folder} {
    set holder "holder_$index"
    set instance "device_$index"
    cellname create $holder
    load $holder
    box values 0 0 0 0

    set asked [list w $w l $l nf $nf guard $guard {*}$::CONTACTS]
    if {[catch {magic::gencell ${::LIBRARY}::$device $instance {*}$asked} message]} {
        fail "$name $variant: Magic refused $device with $asked: $message"
    }
    set cell [instance list celldef $instance]
    if {$cell eq ""} {
        fail "$name $variant: Magic placed no $device"
    }

    # The generator's check procedure replaces an out-of-range value and only
    # prints a warning, so every asked value is compared with the one it kept.
    set held [cellname list property $cell parameters]
    foreach {key value} $asked {
        if {![dict exists $held $key]} {
            fail "$name $variant: $cell holds no parameter $key"
        }
        set kept [dict get $held $key]
        if {![string is double -strict $kept] || abs($kept - $value) > 1e-6} {
            fail "$name $variant: asked $key=$value, the generator kept $key=$kept"
        }
    }

    # bounding box in um
    load $cell
    select top cell
    units microns
    set box [box values]
    units internal
    lassign $box x0 y0 x1 y1
    if {!($x1 > $x0 && $y1 > $y0)} {
        fail "$name $variant: $cell has an empty bounding box ($box)"
    }

    set gds [file join $folder ${name}_$variant.gds]
    gds write $gds
    if {![file isfile $gds]} {
        fail "$name $variant: Magic wrote no $gds"
    }

    set reported {}
    foreach key {w l nf guard topc botc} {
        lappend reported $key [dict get $held $key]
    }
    return [list cell $name $variant $cell $x0 $y0 $x1 $y1 {*}$reported]
}

# RUN

proc main {} {
    set request [setting MAGIC_GENCELL_REQUEST]
    set result [setting MAGIC_GENCELL_RESULT]
    if {[tech name] ne "sky130A"} {
        fail "Magic loaded technology [tech name], not sky130A; check the -rcfile"
    }
    foreach device $::DEVICES {
        if {[info commands ${::LIBRARY}::${device}_draw] eq ""} {
            fail "the $::LIBRARY device generator has no $device; was sky130A.tcl sourced?"
        }
    }

    set devices [read_request $request]
    set lines [list [list tech [tech name] [lindex [tech version] 0]]]
    set index 0
    foreach device $devices {
        lassign $device name type w l nf
        foreach {variant guard} $::VARIANTS {
            incr index
            lappend lines [place $index $name $type $w $l $nf $variant $guard [file dirname $result]]
        }
    }
    lappend lines [list end $index]

    if {[catch {open $result w} handle]} {
        fail "cannot write the result: $handle"
    }
    foreach line $lines {
        puts $handle [join $line " "]
    }
    close $handle
}

if {[catch main message]} {
    fail "script error: $message"
}
exit 0
