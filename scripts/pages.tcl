package require Tcl 8.6
package require sukhet::measure

namespace eval ::sukhet::pages {
    namespace export read_toml read_config statistics farthest read_output \
        printed_rows run_status read_run read_seed verdicts verdict_cell row_label \
        paragraph rst_table fill_sections
}

# The measurement package's reader, which fails on a missing file
proc ::sukhet::pages::ReadFile {caller path} {
    return [sukhet::measure::ReadFile $caller $path]
}

# Writes a page through a temporary file, so a failed run leaves the old
# page in place
proc ::sukhet::pages::write_lines {output lines} {
    set temporary $output.new
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $output
}

# Replaces the body of each generated section of PAGE, given as marker and
# body in turn, between its ".. generated MARKER begin" and "end" lines
proc ::sukhet::pages::fill_sections {caller page sections} {
    set text [ReadFile $caller $page]
    foreach {marker body} $sections {
        set begin ".. generated $marker begin"
        set end ".. generated $marker end"
        set first [string first $begin $text]
        set last [string first $end $text]
        if {$first < 0 || $last < $first} {
            error "$caller: no generated $marker section in $page"
        }
        set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n\n$body\n\n[string range $text $last end]"
    }
    write_lines $page [list [string trimright $text]]
}

# TOML SUBSET

# Reads the part of TOML that the configurations use: tables, arrays of
# tables, strings, numbers, booleans, arrays and inline tables. Anything
# else stops the read with its line number, so no row is ever skipped.
proc ::sukhet::pages::read_toml {path} {
    set text [ReadFile read_toml $path]
    set position 0
    set length [string length $text]
    set entries [list [list root {} {}]]

    while 1 {
        SkipBlank $text position 1
        if {$position >= $length} {
            break
        }
        if {[string range $text $position $position+1] eq "\[\["} {
            set name [Header $path $text position "\]\]"]
            lappend entries [list array $name {}]
        } elseif {[string index $text $position] eq "\["} {
            set name [Header $path $text position "\]"]
            lappend entries [list table $name {}]
        } else {
            lassign [KeyValue $path $text position] key value
            set values [lindex $entries end 2]
            if {[dict exists $values $key]} {
                Fail $path $text $position "key $key given twice"
            }
            lset entries end 2 [dict replace $values $key $value]
        }
        LineEnd $path $text position
    }
    return $entries
}

proc ::sukhet::pages::Fail {path text position message} {
    set line [expr {[regexp -all \n [string range $text 0 $position-1]] + 1}]
    error "read_toml: $path line $line: $message"
}

# Spaces and comments, and newlines too where a value may span lines
proc ::sukhet::pages::SkipBlank {text positionVar newlines} {
    upvar 1 $positionVar position
    set blank [expr {$newlines ? "\[ \t\r\n\]" : "\[ \t\]"}]
    while 1 {
        set character [string index $text $position]
        if {$character eq "#"} {
            set end [string first \n $text $position]
            set position [expr {$end < 0 ? [string length $text] : ($newlines ? $end + 1 : $end)}]
        } elseif {$character ne "" && [string match $blank $character]} {
            incr position
        } else {
            return
        }
    }
}

proc ::sukhet::pages::LineEnd {path text positionVar} {
    upvar 1 $positionVar position
    SkipBlank $text position 0
    set character [string index $text $position]
    if {$character eq "\r"} {
        incr position
        set character [string index $text $position]
    }
    if {$character ni [list "" \n]} {
        Fail $path $text $position "text after the value: \"[string range $text $position $position+15]\""
    }
}

proc ::sukhet::pages::Header {path text positionVar close} {
    upvar 1 $positionVar position
    set start [expr {$position + [string length $close]}]
    set end [string first $close $text $start]
    set newline [string first \n $text $start]
    if {$end < 0 || ($newline >= 0 && $newline < $end)} {
        Fail $path $text $position "table header without its closing $close"
    }
    set name [string trim [string range $text $start $end-1]]
    if {![regexp {^[A-Za-z0-9_-]+(\.[A-Za-z0-9_-]+)*$} $name]} {
        Fail $path $text $position "table name not read: \"$name\""
    }
    set position [expr {$end + [string length $close]}]
    return $name
}

proc ::sukhet::pages::Key {path text positionVar} {
    upvar 1 $positionVar position
    if {[string index $text $position] eq "\""} {
        return [BasicString $path $text position]
    }
    if {![regexp -start $position -indices {\A[A-Za-z0-9_-]+} $text range]} {
        Fail $path $text $position "no key at \"[string range $text $position $position+15]\""
    }
    set key [string range $text {*}$range]
    set position [expr {[lindex $range 1] + 1}]
    if {[string index $text $position] eq "."} {
        Fail $path $text $position "dotted key $key... is not read"
    }
    return $key
}

# KEY = VALUE at the position, which moves past the value
proc ::sukhet::pages::KeyValue {path text positionVar} {
    upvar 1 $positionVar position
    set key [Key $path $text position]
    SkipBlank $text position 0
    if {[string index $text $position] ne "="} {
        Fail $path $text $position "no = after key $key"
    }
    incr position
    SkipBlank $text position 0
    return [list $key [Value $path $text position]]
}

proc ::sukhet::pages::Value {path text positionVar} {
    upvar 1 $positionVar position
    set character [string index $text $position]
    switch -- $character {
        "\"" {
            if {[string range $text $position $position+2] eq "\"\"\""} {
                Fail $path $text $position "multi-line strings are not read"
            }
            return [BasicString $path $text position]
        }
        "'" {
            set end [string first ' $text $position+1]
            set newline [string first \n $text $position+1]
            if {$end < 0 || ($newline >= 0 && $newline < $end)} {
                Fail $path $text $position "string without its closing quote"
            }
            set value [string range $text $position+1 $end-1]
            set position [expr {$end + 1}]
            return $value
        }
        "\[" {
            incr position
            set items {}
            while 1 {
                SkipBlank $text position 1
                if {[string index $text $position] eq "\]"} {
                    incr position
                    return $items
                }
                lappend items [Value $path $text position]
                SkipBlank $text position 1
                set separator [string index $text $position]
                if {$separator eq ","} {
                    incr position
                } elseif {$separator ne "\]"} {
                    Fail $path $text $position "array item not followed by , or \]"
                }
            }
        }
        "\{" {
            incr position
            set table {}
            SkipBlank $text position 0
            if {[string index $text $position] eq "\}"} {
                incr position
                return $table
            }
            while 1 {
                SkipBlank $text position 0
                lassign [KeyValue $path $text position] key value
                dict set table $key $value
                SkipBlank $text position 0
                set separator [string index $text $position]
                incr position
                if {$separator eq "\}"} {
                    return $table
                } elseif {$separator ne ","} {
                    Fail $path $text [expr {$position - 1}] "inline table item not followed by , or \}"
                }
            }
        }
    }

    if {![regexp -start $position -indices {\A[A-Za-z0-9_.:+-]+} $text range]} {
        Fail $path $text $position "no value at \"[string range $text $position $position+15]\""
    }
    set word [string range $text {*}$range]
    set position [expr {[lindex $range 1] + 1}]
    if {$word in {true false}} {
        return $word
    }
    set number [string map {_ {}} $word]
    if {![regexp {^[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $number]} {
        Fail $path $text $position "value not read: \"$word\""
    }
    return $number
}

proc ::sukhet::pages::BasicString {path text positionVar} {
    upvar 1 $positionVar position
    set value ""
    set index [expr {$position + 1}]
    while 1 {
        set character [string index $text $index]
        if {$character in [list "" \n]} {
            Fail $path $text $position "string without its closing quote"
        }
        if {$character eq "\""} {
            set position [expr {$index + 1}]
            return $value
        }
        if {$character eq "\\"} {
            incr index
            set escape [string index $text $index]
            switch -- $escape {
                "\"" {append value "\""}
                "\\" {append value "\\"}
                n {append value \n}
                t {append value \t}
                r {append value \r}
                u - U {
                    set digits [expr {$escape eq "u" ? 4 : 8}]
                    set hex [string range $text $index+1 $index+$digits]
                    if {![regexp "^\[0-9A-Fa-f\]{$digits}\$" $hex]} {
                        Fail $path $text $index "bad \\$escape escape in a string"
                    }
                    append value [format %c [scan $hex %x]]
                    incr index $digits
                }
                default {
                    Fail $path $text $index "escape \\$escape is not read"
                }
            }
        } else {
            append value $character
        }
        incr index
    }
}

# CONFIGURATION

# Row names, the corners that a row names, and the corners of a
# configuration and everything it includes. Nothing else of a row is
# read, because its verdicts are signoff's own. Include paths are taken
# from the project's root, as signoff takes them.
proc ::sukhet::pages::read_config {path {root .}} {
    set config [ReadConfig $path $root {}]
    set names {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        if {$name in $names} {
            error "read_config: row $name is given twice in $path and its includes"
        }
        lappend names $name
    }
    return $config
}

proc ::sukhet::pages::ReadConfig {path root seen} {
    set normal [file normalize $path]
    if {$normal in $seen} {
        error "read_config: $path includes itself"
    }
    lappend seen $normal

    set config [dict create rows {} corners {}]
    set entries [read_toml $path]
    set rootValues [lindex $entries 0 2]
    set includes {}
    if {[dict exists $rootValues include]} {
        set includes [dict get $rootValues include]
        foreach include $includes {
            if {![file exists [file join $root $include]]} {
                error "read_config: $path includes $include, which is not there"
            }
        }
    }
    foreach include $includes {
        set part [ReadConfig [file join $root $include] $root $seen]
        foreach key {rows corners} {
            dict lappend config $key {*}[dict get $part $key]
        }
    }

    foreach entry [lrange $entries 1 end] {
        lassign $entry kind table values
        if {$kind ne "array" || $table ni {spec corner}} {
            continue
        }
        if {![dict exists $values name]} {
            error "read_config: a \[\[$table\]\] entry in $path has no name"
        }
        set name [dict get $values name]
        if {$table eq "corner"} {
            dict lappend config corners $values
            continue
        }
        set corners {}
        if {[dict exists $values corners]} {
            set corners [dict get $values corners]
            if {![llength $corners] || [lsearch -not -regexp $corners {^[A-Za-z0-9_.+-]+$}] >= 0} {
                error "read_config: corners of row $name in $path not read: \"$corners\""
            }
        }
        set row [dict create name $name corners $corners]
        foreach key {min max} {
            if {[dict exists $values $key]} {
                dict set row $key [Number "read_config: $key of row $name in $path" [dict get $values $key]]
            }
        }
        dict lappend config rows $row
    }
    return $config
}

# STATISTICS

proc ::sukhet::pages::Number {caller value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || !(abs($number) < Inf)} {
        error "$caller: not a finite number: \"$value\""
    }
    return $number
}

# Mean and sample standard deviation (n - 1)
proc ::sukhet::pages::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics: needs two or more values, got $count"
    }
    set numbers [lmap value $values {Number statistics $value}]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# Index of the value farthest from REFERENCE. The first of equal
# distances is taken.
proc ::sukhet::pages::farthest {values reference} {
    if {![llength $values]} {
        error "farthest: no values"
    }
    set reference [Number farthest $reference]
    set best -1
    set index 0
    foreach value $values {
        set distance [expr {abs([Number farthest $value] - $reference)}]
        if {$best < 0 || $distance > $bestDistance} {
            set best $index
            set bestDistance $distance
        }
        incr index
    }
    return $best
}

# SIGNOFF OUTPUT

# The lines that one `signoff sim` printed: a line for each run or group
# of samples, a line for each row that it judged, and the closing line.
# A line of any other form stops the read, so no verdict is dropped.
proc ::sukhet::pages::read_output {path} {
    set runs {}
    set rows {}
    set folder ""
    set number 0
    foreach line [split [ReadFile read_output $path] \n] {
        incr number
        set line [string trimright $line]
        set where "read_output: $path line $number"
        if {$line eq ""} {
            continue
        }
        if {$folder ne ""} {
            error "$where: text after the closing line: \"$line\""
        }
        if {[string match "row *" $line]} {
            set row [RowLine $where $line]
            set name [dict get $row name]
            if {[dict exists $rows $name]} {
                error "$where: row $name is printed twice"
            }
            dict set rows $name [dict remove $row name]
        } elseif {[regexp {^Not a sign-off\. .*; runs in (\S+)$} $line -> folder]} {
            continue
        } elseif {[regexp {^(\w[\w.+-]*) ([^:;]+?)( mismatch)?: (.+)$} $line -> bench point samples summary]} {
            lappend runs [RunLine $bench $point [expr {$samples ne ""}] $summary]
        } else {
            error "$where not read: \"$line\""
        }
    }
    if {$folder eq ""} {
        error "read_output: $path has no closing line, so signoff did not finish"
    }
    if {![llength $runs]} {
        error "read_output: $path has no line for any run"
    }
    return [dict create runs $runs rows $rows folder $folder]
}

# signoff prints a run's figures, or its fault and log. A group of
# samples names the log of its first failed run alone.
proc ::sukhet::pages::RunLine {bench point samples summary} {
    set run [dict create bench $bench point $point samples $samples \
        state ran failed 0 fault "" log ""]
    if {[regexp {^(\d+) of \d+ runs failed: (.*)$} $summary -> count fault]} {
        dict set run failed $count
    } elseif {[regexp {; see \S+$} $summary]
            || ![regexp {^(\w+=\S.*|no line 'name = number' was printed)$} $summary]} {
        set fault $summary
        dict set run failed 1
    } else {
        return $run
    }
    if {[regexp {^(.*); see (\S+)$} $fault -> fault log]} {
        dict set run log $log
    }
    return [dict replace $run state failed fault $fault]
}

# row NAME, VERDICT[ on the schematic]: FIGURE [UNIT] (LIMIT) at WHERE,
# or row NAME, not measured: FAULT
proc ::sukhet::pages::RowLine {where line} {
    set verdicts {met|missed|measured|not measured}
    if {![regexp "^row (\\w\[\\w.+-\]*), ($verdicts)( on the schematic)?: (.+)\$" \
            $line -> name verdict schematic rest]} {
        error "$where: row line not read: \"$line\""
    }
    set row [dict create name $name verdict $verdict schematic [expr {$schematic ne ""}] \
        figure "" limit "" at "" spread "" fault ""]
    if {$verdict eq "not measured"} {
        return [dict replace $row fault $rest]
    }

    set spread ""
    regexp {^(.*); (\d+ values from \S+ to \S+(?:, \d+ outside)?)$} $rest -> rest spread
    if {![regexp {^(\S+)( [^ ()]+)? \(([^()]+)\) at (\S.*)$} $rest -> value unit limit at]} {
        error "$where: figure of row $name not read: \"$rest\""
    }
    Number "$where: row $name" $value
    set bounds {}
    if {[regexp {^at least (\S+), at most (\S+)$} $limit -> least most]} {
        set bounds [list $least $most]
    } elseif {[regexp {^at (?:least|most) (\S+)$} $limit -> bound]} {
        set bounds [list $bound]
    } elseif {$limit ne "no limit"} {
        error "$where: limit of row $name not read: \"$limit\""
    }
    foreach bound $bounds {
        Number "$where: limit of row $name" $bound
    }
    if {($verdict eq "measured") != ($limit eq "no limit")} {
        error "$where: row $name is $verdict against \"$limit\""
    }
    return [dict replace $row figure "$value$unit" limit $limit at $at spread $spread]
}

# Rows that signoff printed for BENCH at POINT, from an output that holds
# that run. Every verdict must be given at POINT itself.
proc ::sukhet::pages::printed_rows {output bench point} {
    set printed [read_output $output]
    set found 0
    foreach run [dict get $printed runs] {
        if {[dict get $run bench] eq $bench && [dict get $run point] eq $point
                && ![dict get $run samples]} {
            set found 1
        }
    }
    if {!$found} {
        error "printed_rows: $output has no line for the run of $bench at $point"
    }
    dict for {name row} [dict get $printed rows] {
        if {[dict get $row verdict] ne "not measured" && [dict get $row at] ne $point} {
            error "printed_rows: $output: row $name is printed at [dict get $row at], not at $point"
        }
    }
    return [dict get $printed rows]
}

# Whether a run of BENCH made its figures. FOLDER is the --out folder of
# one `signoff sim`, with FOLDER.rc and FOLDER.out beside it, and RUN is
# the run's folder under spec/BENCH (a corner, or CORNER_sample_N).
# signoff exits 1 on a missed row as well as on a failed run, so the exit
# alone cannot tell.
proc ::sukhet::pages::run_status {folder bench run} {
    set text [string trim [ReadFile run_status $folder.rc]]
    if {![string is integer -strict $text]} {
        error "run_status: $folder.rc holds no exit status: \"$text\""
    }
    set output [read_output $folder.out]
    set logs [file normalize [file join $folder spec $bench $run]]
    set sample [regexp {^(.+)_sample_[0-9]+$} $run -> corner]
    if {!$sample} {
        set corner $run
    }

    set listed 0
    set anyFailed 0
    foreach line [dict get $output runs] {
        set own [expr {[dict get $line bench] eq $bench && [dict get $line point] eq $corner
            && [dict get $line samples] == $sample}]
        set listed [expr {$listed || $own}]
        if {[dict get $line state] ne "failed"} {
            continue
        }
        set anyFailed 1
        set log [dict get $line log]
        set named [expr {$log ne "" && [file normalize [file dirname $log]] eq $logs}]
        if {$named || ($own && !$sample)} {
            return [dict create state failed message [dict get $line fault]]
        }
        if {$own && ($log eq "" || [dict get $line failed] > 1)} {
            error "run_status: [dict get $line failed] samples of $bench at $corner failed\
                and signoff names [expr {$log eq "" ? "none" : "only $log"}], so $run cannot be told\
                (see $folder.out)"
        }
    }
    if {!$listed} {
        error "run_status: $folder.out has no line for $bench at $corner[expr {$sample ? " with samples" : ""}]"
    }

    set missed 0
    dict for {name row} [dict get $output rows] {
        if {[dict get $row verdict] eq "missed"} {
            incr missed
        }
    }
    if {$text == 0} {
        return [dict create state ran message ""]
    }
    if {$text == 1 && ($anyFailed || $missed)} {
        return [dict create state ran message ""]
    }
    error "run_status: signoff exited $text with no failed run and no missed row (see $folder.out)"
}

# Figures of one run, from every log that it left. Each name in FIGURES
# must be printed.
proc ::sukhet::pages::read_run {logs figures} {
    set found {}
    set values {}
    foreach name {command.log run.log post.log} {
        set path [file join $logs $name]
        if {[file exists $path]} {
            lappend found $path
            set values [dict merge $values [sukhet::measure::read_values $path]]
        }
    }
    if {![llength $found]} {
        error "read_run: no command.log, run.log or post.log in $logs"
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "read_run: $logs: no value for $figure"
        }
    }
    return $values
}

proc ::sukhet::pages::read_seed {header} {
    set text [ReadFile read_seed $header]
    if {![regexp -line {^\s*\.option\s+seed\s*=\s*(\d+)\s*$} $text -> seed]} {
        error "read_seed: $header has no .option seed line"
    }
    return $seed
}

# ROW VERDICTS

# Verdicts of each configuration row at each of CORNERS, as signoff
# printed them. PRINTED maps a corner to the rows that each bench's run
# printed there. A row that no run printed at a corner has no verdict
# there.
proc ::sukhet::pages::verdicts {rows corners printed} {
    set table {}
    foreach row $rows {
        dict set table [dict get $row name] [dict create held [dict get $row corners] limit "" at {}]
    }
    foreach corner [dict keys $printed] {
        if {$corner ni $corners} {
            error "verdicts: runs at $corner, which is not one of $corners"
        }
    }
    foreach corner $corners {
        if {![dict exists $printed $corner]} {
            error "verdicts: no runs at $corner"
        }
        dict for {bench lines} [dict get $printed $corner] {
            dict for {name line} $lines {
                if {![dict exists $table $name]} {
                    error "verdicts: $bench at $corner printed row $name, which the configuration lacks"
                }
                if {[dict exists $table $name at $corner]} {
                    error "verdicts: row $name is printed by both\
                        [dict get $table $name at $corner bench] and $bench at $corner"
                }
                set limit [dict get $line limit]
                set known [dict get $table $name limit]
                if {$limit ne "" && $known ne "" && $limit ne $known} {
                    error "verdicts: row $name is printed against \"$known\" and against \"$limit\""
                }
                if {$limit ne ""} {
                    dict set table $name limit $limit
                }
                dict set table $name at $corner [dict replace $line bench $bench]
            }
        }
    }
    return $table
}

# signoff's verdict word and the figure as printed
proc ::sukhet::pages::verdict_cell {verdicts name corner} {
    if {![dict exists $verdicts $name]} {
        error "verdict_cell: no row $name"
    }
    if {![dict exists $verdicts $name at $corner]} {
        return "not printed"
    }
    set line [dict get $verdicts $name at $corner]
    set cell [dict get $line verdict]
    if {$cell ni {met missed measured {not measured}}} {
        error "verdict_cell: row $name at $corner has no verdict of signoff's: \"$cell\""
    }
    if {$cell eq "not measured"} {
        return $cell
    }
    append cell " " [dict get $line figure]
    if {![dict get $line schematic]} {
        append cell " (not on the schematic)"
    }
    return $cell
}

# The row's name, marked when the specification holds the row at fewer
# corners than the page shows
proc ::sukhet::pages::row_label {verdicts name corners} {
    if {![dict exists $verdicts $name]} {
        error "row_label: no row $name"
    }
    set held [dict get $verdicts $name held]
    foreach corner $corners {
        if {[llength $held] && $corner ni $held} {
            return "$name (held at [join $held {, }] alone)"
        }
    }
    return $name
}

# PAGES

# Words filled into lines of at most WIDTH characters
proc ::sukhet::pages::paragraph {text {width 72}} {
    if {![string is integer -strict $width] || $width < 1} {
        error "paragraph: width must be a positive integer, got \"$width\""
    }
    set words [regexp -all -inline {\S+} $text]
    if {![llength $words]} {
        error "paragraph: no text"
    }
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# A reStructuredText simple table. No cell may be empty, because an empty
# first cell would continue the row above.
proc ::sukhet::pages::rst_table {header rows} {
    if {![llength $header]} {
        error "rst_table: no headings"
    }
    set widths [lmap cell $header {string length $cell}]
    foreach row [list $header {*}$rows] {
        if {[llength $row] != [llength $header]} {
            error "rst_table: row of [llength $row] cells under [llength $header] headings: $row"
        }
        set index 0
        foreach cell $row {
            if {[string trim $cell] eq ""} {
                error "rst_table: empty cell in row: $row"
            }
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    set lines [list $rule [Line $widths $header] $rule]
    foreach row $rows {
        lappend lines [Line $widths $row]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc ::sukhet::pages::Line {widths row} {
    set cells [lmap width $widths cell $row {format %-*s $width $cell}]
    return [string trimright [join $cells]]
}
