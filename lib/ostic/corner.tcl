# predicted corners

namespace eval ostic::corner {
    # nominal point
    variable nominal tt_025C_1v80

    # proof corners
    variable proof {tt_025C_1v68 tt_n25C_1v90 tt_040C_1v64 tt_115C_1v76}

    # CI's corner outside the specification lies midway between grid nodes in supply and in
    # temperature, so that it interpolates in both.
    variable other tt_050C_1v75

    # families that CI carries to the corners other than the nominal one
    variable sample_families {lpflow_clkinvkapwr}

    # The slew's join p is not shifted, because on a column it can bend a table past what
    # refinement follows. An edge with a bend does shift it (term 4), since its bend runs hold it.
    variable slew_terms {0 1 2 3}
    variable delay_terms {0 1 4 5 6 7}
    variable two_stage_terms {0 3 8 9}

    # least k-factor pairs
    variable kfactor_pairs 3
}

# specification corners
proc ostic::corner::specified {limits_file} {
    variable nominal
    set names {}
    set text [ostic::read_file $limits_file "the limits file"]
    set tables [regexp -all -inline -indices -line {^\s*\[.*$} $text]
    foreach table $tables next [concat [lrange $tables 1 end] [list [list [string length $text] 0]]] {
        set heading [string trim [string range $text {*}$table]]
        if {$heading ne {[[corner]]}} continue
        set body [string range $text [lindex $table 1]+1 [lindex $next 0]-1]
        if {![regexp -line {^\s*name\s*=\s*"([^"]+)"\s*$} $body -> name]} {
            error "$limits_file: a \[\[corner\]\] without its name"
        }
        ostic::kit::corner_from_name $name
        lappend names $name
    }
    if {[lindex $names 0] ne $nominal} {
        error "$limits_file: the first corner is '[lindex $names 0]', not the nominal point $nominal"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$limits_file: a corner is named twice in [join $names {, }]"
    }
    return $names
}

proc ostic::corner::predicted {limits_file} {
    return [lrange [specified $limits_file] 1 end]
}

# quadratic ratio form
proc ostic::corner::ratio_basis {vdd temp base_vdd base_temp} {
    set volts [expr {$vdd - $base_vdd}]
    set degrees [expr {($temp - $base_temp) / 100.0}]
    return [list $volts $degrees [expr {$volts * $volts}] [expr {$degrees * $degrees}] [expr {$volts * $degrees}]]
}

proc ostic::corner::ratio {coefficients vdd temp base_vdd base_temp} {
    return [expr {1.0 + [ostic::numeric::dot $coefficients [ratio_basis $vdd $temp $base_vdd $base_temp]]}]
}

# ratio form fit
proc ostic::corner::fit_ratio {samples base_vdd base_temp} {
    set base {}
    foreach sample $samples {
        lassign $sample vdd temp value
        if {abs($vdd - $base_vdd) < 1e-9 && abs($temp - $base_temp) < 1e-9} {
            set base $value
        }
    }
    if {$base eq ""} {
        error "the ratio form needs a sample at the nominal point"
    }
    if {[llength $samples] < 6} {
        error "the ratio form has five coefficients and needs at least six points, not [llength $samples]"
    }
    set rows {}
    set values {}
    foreach sample $samples {
        lassign $sample vdd temp value
        lappend rows [ratio_basis $vdd $temp $base_vdd $base_temp]
        lappend values [expr {$value / $base - 1.0}]
    }
    return [ostic::numeric::lstsq $rows $values]
}

# Liberty k-factors
proc ostic::corner::scale {factors vdd temp base_vdd base_temp} {
    lassign $factors volt temperature
    return [expr {(1.0 + $volt * ($vdd - $base_vdd)) * (1.0 + $temperature * ($temp - $base_temp))}]
}

proc ostic::corner::scale_residuals {samples base_vdd base_temp theta} {
    set residuals {}
    foreach sample $samples {
        lassign $sample vdd temp base value
        set scaled [expr {[scale $theta $vdd $temp $base_vdd $base_temp] * $base}]
        if {$scaled <= 0} {
            lappend residuals 1e3
        } else {
            lappend residuals [expr {log($scaled) - log($value)}]
        }
    }
    return $residuals
}

proc ostic::corner::fit_scale {samples base_vdd base_temp} {
    if {[llength $samples] < 3} {
        error "k-factors need at least three runs, not [llength $samples]"
    }
    foreach sample $samples {
        lassign $sample vdd temp base value
        if {$base <= 0 || $value <= 0} {
            error "k-factors need positive figures, not $base and $value"
        }
    }
    lassign [ostic::numeric::levenberg [list ostic::corner::scale_residuals $samples $base_vdd $base_temp] {0.0 0.0} 200] theta
    return $theta
}

# reference family drives
proc ostic::corner::reference_members {kit} {
    set family [lindex [ostic::cells::reference_family] 0]
    set drives [ostic::cells::drives $family]
    set cells [lmap drive $drives {ostic::cells::full_name $kit $family $drive}]
    return [dict create inverter [lindex $cells 0] largest [lindex $cells end] cells $cells]
}

# grid calibration
proc ostic::corner::calibration {kit process nominal_model {plan {}}} {
    variable nominal
    set members [reference_members $kit]
    set inverter [dict get $members inverter]
    set base_context [ostic::kit::context $kit $nominal]
    set base_vdd [dict get $base_context corner vdd]
    set base_temp [dict get $base_context corner temp]
    if {$plan eq ""} {
        set plan [ostic::grid::plan $base_context $nominal_model]
    }
    set grid [ostic::grid::run $kit $process $nominal $plan $inverter $ostic::sensitivity::supplies $ostic::sensitivity::temperatures]
    set fast [dict get $grid fast]
    set pins [ostic::calibrate::pins [lindex [dict get [ostic::run::cell $base_context $inverter] arcs] 0]]

    set points {}
    set keys {}
    set stored {}
    foreach point [dict get $grid points] {
        set context [dict get $point context]
        set name [dict get $point corner]
        set lines [dict get $point lines]
        set measured [ostic::sensitivity::inverter $base_context $inverter $lines [dict get $point capacitance]]
        foreach edge {fall rise} {
            dict set measured Cpar_$edge [dict get $lines $inverter arcs $pins lines $edge parasitic]
        }
        lappend keys [ostic::run::cell_keys $context [concat $fast [ostic::grid::column_points $plan $point]]]
        lappend points [dict merge [dict create corner $name vdd [dict get $point vdd] temp [dict get $point temp] \
            nominal [expr {$name eq $nominal}] column {} column_results {} fast $fast fast_results [dict get $point fast_results]] $measured]
        lappend stored [dict remove $point context]
    }
    dict set grid points $stored

    # slope and ratio forms
    set forms [dict create]
    foreach figure {S_fall S_rise tST} {
        dict set forms $figure [ostic::sensitivity::fit_time [lmap point $points {
            list [dict get $point vdd] [dict get $point temp] [dict get $point $figure]
        }]]
    }
    set ratios [dict create]
    foreach figure {Cpar_fall Cpar_rise Cin} {
        dict set ratios $figure [fit_ratio [lmap point $points {
            list [dict get $point vdd] [dict get $point temp] [dict get $point $figure]
        }] $base_vdd $base_temp]
    }

    # k-factors, per Liberty table
    set kfactors [dict create]
    foreach edge {fall rise} {
        foreach figure {delay slew} table [list cell_$edge ${edge}_transition] {
            dict set kfactors $table [fit_scale [kfactor_samples $points $edge $figure $base_vdd $base_temp $table] \
                $base_vdd $base_temp]
        }
    }

    set run_keys [dict create]
    foreach set $keys {
        dict for {name list} $set {
            dict lappend run_keys $name {*}$list
        }
    }
    set base [lindex $points [lsearch -exact [lmap point $points {dict get $point nominal}] 1]]
    set base_figures [dict create]
    foreach figure {S_fall S_rise tST} {
        dict set base_figures $figure [dict get $base $figure]
    }
    return [dict create kit $kit process $process nominal $nominal base_vdd $base_vdd base_temp $base_temp base_figures $base_figures \
        inverter $inverter forms $forms ratios $ratios kfactors $kfactors points $points run_keys $run_keys \
        grid $grid form $ostic::grid::form]
}

# Figures below the fit floor at either point are skipped, because slow-input delays near
# zero would give ratios of any size and sign.
proc ostic::corner::kfactor_samples {points edge figure base_vdd base_temp table} {
    variable kfactor_pairs
    set base [lsearch -inline -index 1 -exact [lmap point $points {list $point [dict get $point nominal]}] 1]
    if {$base eq ""} {
        error "k-factors of $table need the nominal point's runs"
    }
    set base [lindex $base 0]
    set reference [dict create]
    foreach run [concat [dict get $base fast] [dict get $base column]] \
            result [concat [dict get $base fast_results] [dict get $base column_results]] {
        dict set reference [ostic::validate::point_key $run] $result
    }
    set samples {}
    set supplies 0
    set temperatures 0
    foreach point $points {
        if {[dict get $point nominal]} continue
        foreach run [concat [dict get $point fast] [dict get $point column]] \
                result [concat [dict get $point fast_results] [dict get $point column_results]] {
            set key [ostic::validate::point_key $run]
            if {[dict get $run edge] ne $edge || ![dict exists $reference $key]} continue
            set nominal_value [dict get $reference $key $figure]
            set value [dict get $result $figure]
            if {$nominal_value < $ostic::calibrate::floor || $value < $ostic::calibrate::floor} continue
            lappend samples [list [dict get $point vdd] [dict get $point temp] $nominal_value $value]
            if {abs([dict get $point vdd] - $base_vdd) > 1e-9} {
                incr supplies
            }
            if {abs([dict get $point temp] - $base_temp) > 1e-9} {
                incr temperatures
            }
        }
    }
    if {[llength $samples] < $kfactor_pairs || !$supplies || !$temperatures} {
        error "k-factors of $table have [llength $samples] pairs of equal slew and load, $supplies off the nominal supply and $temperatures off the nominal temperature; they need $kfactor_pairs and one of each"
    }
    return $samples
}

# form ratio to nominal
proc ostic::corner::form_ratio {calibration figure vdd temp} {
    return [expr {[ostic::sensitivity::time_form [dict get $calibration forms $figure] $vdd $temp] /
        [dict get $calibration base_figures $figure]}]
}

proc ostic::corner::parameter_ratio {calibration figure vdd temp} {
    return [ratio [dict get $calibration ratios $figure] $vdd $temp [dict get $calibration base_vdd] [dict get $calibration base_temp]]
}

# A two-stage arc's floor is set by the inner node's edge, so it takes the slope of the
# other edge.
proc ostic::corner::lines {calibration lines vdd temp} {
    set scaled [dict create]
    dict for {edge line} $lines {
        set slope [form_ratio $calibration S_$edge $vdd $temp]
        dict set line slope [expr {[dict get $line slope] * $slope}]
        dict set line parasitic [expr {[dict get $line parasitic] * [parameter_ratio $calibration Cpar_$edge $vdd $temp]}]
        if {[dict exists $line floor]} {
            set inner [dict get {fall rise rise fall} $edge]
            dict set line floor [expr {[dict get $line floor] * [form_ratio $calibration S_$inner $vdd $temp]}]
        }
        dict set scaled $edge $line
    }
    return $scaled
}

# cell figures at the corner
proc ostic::corner::cells {calibration nominal_cells vdd temp} {
    set capacitance [parameter_ratio $calibration Cin $vdd $temp]
    dict map {name entry} $nominal_cells {
        dict for {pins arc} [dict get $entry arcs] {
            dict set entry arcs $pins lines [lines $calibration [dict get $arc lines] $vdd $temp]
        }
        dict for {pin edges} [dict get $entry capacitance] {
            dict for {edge value} $edges {
                dict set entry capacitance $pin $edge [expr {$value * $capacitance}]
            }
        }
        foreach figure {tST R pin_capacitance} {
            dict unset entry $figure
        }
        set entry
    }
}

# baseline by k-factors
proc ostic::corner::baseline {calibration baseline vdd temp} {
    dict map {name arcs} $baseline {
        dict map {pins edges} $arcs {
            dict map {edge figures} $edges {
                dict map {figure coefficients} $figures {
                    set factor [scale [dict get $calibration kfactors [expr {$figure eq "delay" ? "cell_$edge" : "${edge}_transition"}]] \
                        $vdd $temp [dict get $calibration base_vdd] [dict get $calibration base_temp]]
                    lmap coefficient $coefficients {expr {$coefficient * $factor}}
                }
            }
        }
    }
}

proc ostic::corner::reference_family {members} {
    return [expr {[lindex [split [dict get $members family] /] 0] in [ostic::cells::reference_family]}]
}

# follow the largest drive
proc ostic::corner::follow {carried targets lines nominal base_targets nominal_lines} {
    set factors [dict create]
    dict for {edge line} $carried {
        foreach set [list $targets $base_targets] {
            if {![dict exists $set $edge] || [llength [dict get $set $edge]] < 2} {
                error "no tOUTFast pairs of the $edge edge to follow"
            }
        }
        if {[dict exists $line floor]} {
            lassign [ostic::numeric::levenberg [list ostic::corner::factor_residuals $line [dict get $targets $edge]] {0.0 0.0} 200] theta
            lassign [ostic::numeric::levenberg [list ostic::corner::factor_residuals [dict get $nominal $edge] [dict get $base_targets $edge]] {0.0 0.0} 200] base
            dict set factors $edge [lmap value $theta zero $base {expr {exp($value - $zero)}}]
        } else {
            set measured [ostic::grid::line [dict get $targets $edge]]
            set reference [ostic::grid::line [dict get $base_targets $edge]]
            dict set factors $edge [list [expr {[dict get $measured slope] / [dict get $reference slope]}] \
                [expr {[dict get $measured parasitic] / [dict get $reference parasitic]}]]
        }
    }
    dict map {edge line} $lines {
        lassign [dict get $factors $edge] first second
        if {[dict exists $line floor]} {
            dict set line slope [expr {[dict get $line slope] * $first}]
            dict set line floor [expr {[dict get $line floor] * $second}]
        } else {
            set line [dict get $nominal_lines $edge]
            dict set line slope [expr {[dict get $line slope] * $first}]
            dict set line parasitic [expr {[dict get $line parasitic] * $second}]
        }
        set line
    }
}

proc ostic::corner::factor_residuals {line targets theta} {
    lassign $theta slope floor
    dict set line slope [expr {[dict get $line slope] * exp($slope)}]
    dict set line floor [expr {[dict get $line floor] * exp($floor)}]
    lmap target $targets {
        lassign $target load value
        expr {log([ostic::model::fast $line $load]) - log($value)}
    }
}

# proof corner rules
proc ostic::corner::check_proof {names supplies temperatures specified} {
    set droop 0
    foreach name $names {
        set corner [ostic::kit::corner_from_name $name]
        set vdd [dict get $corner vdd]
        set temp [dict get $corner temp]
        if {$name in $specified} {
            error "proof corner $name is a corner of the specification"
        }
        foreach {values value what} [list $supplies $vdd "supply $vdd V" $temperatures $temp "temperature $temp C"] {
            if {$value <= [tcl::mathfunc::min {*}$values] || $value >= [tcl::mathfunc::max {*}$values]} {
                error "proof corner $name: $what is not strictly inside the grid"
            }
        }
        foreach supply $supplies {
            if {abs($supply - $vdd) < 1e-9} {
                error "proof corner $name is at the grid supply $supply V"
            }
        }
        if {abs($temp - 25.0) < 1e-9 && $vdd >= 1.66 - 1e-9 && $vdd <= 1.70 + 1e-9} {
            set droop 1
        }
    }
    if {!$droop} {
        error "no proof corner lies at 25 C from 1.66 to 1.70 V"
    }
    return $names
}

# other corner rules
proc ostic::corner::check_other {name supplies temperatures specified proof} {
    set corner [ostic::kit::corner_from_name $name]
    if {$name in $specified} {
        error "the other corner $name is a corner of the specification"
    }
    if {$name in $proof} {
        error "the other corner $name is a proof corner"
    }
    foreach {values value what} [list $supplies [dict get $corner vdd] supply $temperatures [dict get $corner temp] temperature] {
        if {$value <= [tcl::mathfunc::min {*}$values] || $value >= [tcl::mathfunc::max {*}$values]} {
            error "the other corner $name: its $what $value is not strictly inside the grid"
        }
        foreach grid $values {
            if {abs($grid - $value) < 1e-9} {
                error "the other corner $name is at the grid $what $grid"
            }
        }
    }
    return $name
}

# inside the grid
proc ostic::corner::inside {vdd temp} {
    foreach {values value what} [list $ostic::sensitivity::supplies $vdd "supply $vdd V" \
            $ostic::sensitivity::temperatures $temp "temperature $temp C"] {
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {![string is double -strict $value] || $value <= $low || $value >= $high} {
            error "$what is not strictly inside the calibration grid ($low to $high)"
        }
    }
}

# corner admission
proc ostic::corner::admit {context nominal_model} {
    set corner [dict get $context corner]
    set process [dict get $nominal_model corner process]
    if {[dict get $corner process] ne $process} {
        error "[dict get $corner name] is not of the nominal model's process $process, and only $process corners are predicted"
    }
    inside [dict get $corner vdd] [dict get $corner temp]
}

# cells the grid runs
proc ostic::corner::grid_netlists {kit nominal_model} {
    set names [list [dict get [reference_members $kit] inverter]]
    dict for {configuration members} [dict get $nominal_model configurations] {
        lappend names [dict get $members reference]
    }
    set netlists [dict create]
    foreach name [lsort -unique $names] {
        dict set netlists $name [ostic::kit::subckt $kit $name]
    }
    return $netlists
}

# code and deck templates
proc ostic::corner::code_files {} {
    set files {}
    set folders [list [file join $ostic::home lib ostic] [file join $ostic::home decks]]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        lappend files {*}[glob -nocomplain -type f -directory $folder *]
        lappend folders {*}[glob -nocomplain -type d -directory $folder *]
    }
    return [lsort $files]
}

# named grid inputs
proc ostic::corner::grid_inputs {context nominal_path netlists} {
    set process [dict get $context corner process]
    set inputs [dict create \
        "nominal model" [ostic::file_digest $nominal_path] \
        "model files" [ostic::deck::models_digest [dict get $context models] $process] \
        simulator [sha2::sha256 -hex -- [ostic::deck::simulator_version]] \
        "step rule" [sha2::sha256 -hex -- [ostic::deck::step_setting]] \
        supplies [sha2::sha256 -hex -- $ostic::sensitivity::supplies] \
        temperatures [sha2::sha256 -hex -- $ostic::sensitivity::temperatures]]
    dict for {cell text} $netlists {
        dict set inputs "netlist $cell" [sha2::sha256 -hex -- $text]
    }

    # The kit's Liberty files give the plan its index grids and every deck its thresholds.
    set libraries {}
    foreach vdd $ostic::sensitivity::supplies {
        foreach temp $ostic::sensitivity::temperatures {
            set name [ostic::sensitivity::corner_name $process $vdd $temp]
            lappend libraries [dict get [ostic::kit::context [dict get $context kit] $name] grid_file]
        }
    }
    foreach path [lsort -unique $libraries] {
        dict set inputs "liberty [file tail $path]" [ostic::file_digest $path]
    }

    set depth [llength [file split $ostic::home]]
    foreach path [code_files] {
        dict set inputs "file [file join {*}[lrange [file split $path] $depth end]]" [ostic::file_digest $path]
    }
    return [lsort -stride 2 -index 0 $inputs]
}

proc ostic::corner::inputs_digest {inputs} {
    set lines {}
    foreach name [lsort [dict keys $inputs]] {
        lappend lines "$name [dict get $inputs $name]"
    }
    return [sha2::sha256 -hex -- [join $lines \n]]
}

# saved grid or the reason to run
proc ostic::corner::saved_grid {path digest inputs} {
    if {![file exists $path]} {
        return [dict create reason "no saved grid"]
    }
    set saved [ostic::read_file $path "saved grid calibration"]
    if {[catch {dict size $saved}]} {
        return [dict create reason "the saved grid does not read as a dict"]
    }
    if {![dict exists $saved inputs_digest]} {
        return [dict create reason "the saved grid has no inputs digest"]
    }
    if {[dict get $saved inputs_digest] ne $digest} {
        set stored [expr {[dict exists $saved inputs] ? [dict get $saved inputs] : {}}]
        if {[catch {dict size $stored}]} {
            set stored {}
        }
        set changed {}
        foreach name [lsort -unique [concat [dict keys $stored] [dict keys $inputs]]] {
            if {![dict exists $stored $name] || ![dict exists $inputs $name]
                    || [dict get $stored $name] ne [dict get $inputs $name]} {
                lappend changed $name
            }
        }
        if {![llength $changed]} {
            return [dict create reason "the saved grid's inputs digest differs, though none of its named inputs does"]
        }
        return [dict create reason "the saved grid's inputs differ: [join $changed {, }]"]
    }
    set missing {}
    foreach key {kit process nominal base_vdd base_temp base_figures inverter forms ratios kfactors points run_keys grid form
            nominal_digest commit} {
        if {![dict exists $saved $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        return [dict create reason "the saved grid lacks [join $missing {, }]"]
    }
    return [dict create calibration $saved]
}

# grid runs from the plan
proc ostic::corner::grid_count {context inverter plan supplies temperatures} {
    set corners [expr {[llength $supplies] * [llength $temperatures]}]
    set columns 0
    dict for {configuration entry} $plan {
        dict for {edge entries} [dict get $entry edges] {
            incr columns [llength $entries]
        }
    }
    set fast [expr {$corners * [llength [ostic::grid::fast_points $context $inverter $plan]]}]
    set columns [expr {$corners * $columns}]
    return [dict create corners $corners fast $fast columns $columns total [expr {$fast + $columns}]]
}

proc ostic::corner::running_note {count reason} {
    set text [dict map {name value} $count {regsub -all {\d(?=(?:\d{3})+$)} $value {&,}}]
    return "grid: running [dict get $text total] points at [dict get $text corners] corners ([dict get $text fast] fast ramps,\
        [dict get $text columns] column points), because $reason"
}

# CI's sample: the cells of these families, carried to every corner other than the nominal one
proc ostic::corner::sample {kit listed} {
    variable sample_families
    set sampled {}
    foreach family $sample_families {
        foreach drive [ostic::cells::drives $family] {
            lappend sampled [ostic::cells::full_name $kit $family $drive]
        }
    }
    foreach cell $listed {
        if {$cell ni $sampled} {
            error "$cell has a row in signoff/pending but is not in CI's sample ([join $sample_families {, }])"
        }
    }
    set rest {}
    foreach cell [ostic::cells::default_cells $kit] {
        if {$cell ni $sampled} {
            lappend rest $cell
        }
    }
    return [list $sampled $rest]
}

# A subset of the cells takes the grid of its own families alone.
proc ostic::corner::restrict {nominal_model cells} {
    set wanted {}
    dict for {configuration members} [dict get $nominal_model configurations] {
        foreach cell [dict get $members cells] {
            if {$cell in $cells && [dict get $members family] ni $wanted} {
                lappend wanted [dict get $members family]
            }
        }
    }
    set configurations [dict filter [dict get $nominal_model configurations] script {configuration members} {
        expr {[dict get $members family] in $wanted}
    }]
    set kept {}
    dict for {configuration members} $configurations {
        lappend kept {*}[dict get $members cells]
    }
    dict set nominal_model configurations $configurations
    dict set nominal_model families [dict filter [dict get $nominal_model families] key {*}$wanted]
    dict set nominal_model cells [dict filter [dict get $nominal_model cells] script {name value} {expr {$name in $kept}}]
    return $nominal_model
}

# corner prediction
proc ostic::corner::predict {context cells commit nominal_path grid_path} {
    variable nominal
    set nominal_model [ostic::read_file $nominal_path "calibrated model of $nominal (run bin/ostic lib at $nominal first):"]
    set nominal_digest [ostic::file_digest $nominal_path]
    admit $context $nominal_model
    foreach name $cells {
        if {![dict exists $nominal_model cells $name]} {
            error "$name is not in the model of $nominal"
        }
    }
    set nominal_model [restrict $nominal_model $cells]

    # The saved grid is taken whole while its inputs are unchanged, since keying every one of
    # its points again would cost more than a minute.
    set kit [dict get $context kit]
    set base_context [ostic::kit::context $kit $nominal]
    set inputs [grid_inputs $base_context $nominal_path [grid_netlists $kit $nominal_model]]
    set digest [inputs_digest $inputs]
    set saved [saved_grid $grid_path $digest $inputs]
    if {[dict exists $saved calibration]} {
        set calibration [dict get $saved calibration]
        puts stderr "grid: reusing $grid_path, inputs unchanged (digest [string range $digest 0 11])"
    } else {
        set plan [ostic::grid::plan $base_context $nominal_model]
        set inverter [dict get [reference_members $kit] inverter]
        puts stderr [running_note [grid_count $base_context $inverter $plan $ostic::sensitivity::supplies \
            $ostic::sensitivity::temperatures] [dict get $saved reason]]
        set calibration [calibration $kit [dict get $context corner process] $nominal_model $plan]
        dict set calibration nominal_digest $nominal_digest
        dict set calibration inputs_digest $digest
        dict set calibration inputs $inputs
        ostic::write_file $grid_path [dict merge $calibration [dict create commit $commit]]\n
    }

    set parameters [model $context $nominal_model $calibration]

    # pin capacitance runs at the corner
    set points [ostic::calibrate::pin_points $context $cells]
    set results [ostic::calibrate::simulate $context $points "pin capacitance at [dict get $context corner name]"]
    dict for {name pins} [ostic::calibrate::pin_capacitances $context $points $results] {
        dict set parameters cells $name pin_capacitance $pins
    }
    set runs [ostic::calibrate::stage_counts $context [dict create pin $points]]
    dict set parameters runs [dict map {name counts} $runs {tcl::mathop::+ {*}[dict values $counts]}]
    dict set parameters run_stages $runs
    dict set parameters run_keys [ostic::run::cell_keys $context $points]
    dict set parameters points $points
    dict set parameters commit $commit
    dict set parameters nominal_commit [dict get $nominal_model commit]
    dict set parameters nominal_digest $nominal_digest
    dict set parameters grid_digest [ostic::file_digest $grid_path]
    return $parameters
}

# corner model from the grid
proc ostic::corner::model {context nominal_model calibration} {
    variable slew_terms
    variable delay_terms
    variable two_stage_terms
    admit $context $nominal_model
    set vdd [dict get $context corner vdd]
    set temp [dict get $context corner temp]
    set cells [cells $calibration [dict get $nominal_model cells] $vdd $temp]
    set terms [dict create slew $slew_terms delay $delay_terms two_stage $two_stage_terms]
    set configurations [dict get $nominal_model configurations]
    set families [dict get $nominal_model families]
    set carried [ostic::grid::interpolate [dict get $calibration grid] $vdd $temp [dict get $calibration form]]

    # lines outside the reference family
    set fast_points [dict get $carried fast]
    set fast_results [dict get $carried fast_results]
    set base [ostic::grid::nominal_point [dict get $calibration grid] [dict get $calibration nominal]]
    set nominal_cells [dict get $nominal_model cells]
    dict for {configuration members} $configurations {
        if {[reference_family $members]} continue
        set reference [dict get $members reference]
        set pins [dict get $members pins]
        set entry [dict get $calibration grid plan $configuration]
        set targets [ostic::grid::targets $entry $fast_points $fast_results]
        set base_targets [ostic::grid::targets $entry [dict get $calibration grid fast] [dict get $base fast_results]]
        set lines [dict get $cells $reference arcs $pins lines]
        foreach cell [dict get $members cells] {
            dict set cells $cell arcs $pins lines [follow $lines $targets [dict get $cells $cell arcs $pins lines] \
                [dict get $nominal_cells $reference arcs $pins lines] $base_targets [dict get $nominal_cells $cell arcs $pins lines]]
        }
    }

    # interpolated columns and bend runs
    set column_points {}
    set column_results {}
    set bend_sets {}
    set bend_results {}
    dict for {configuration edges} [dict get $carried columns] {
        dict for {edge kinds} $edges {
            foreach pair [expr {[dict exists $kinds column] ? [dict get $kinds column] : {}}] {
                lappend column_points [lindex $pair 0]
                lappend column_results [lindex $pair 1]
            }
            if {[dict exists $kinds upper]} {
                set window [expr {[dict exists $kinds window] ? [dict get $kinds window] : {}}]
                set upper [dict get $kinds upper]
                lappend bend_sets [list $configuration $edge [lmap pair $window {lindex $pair 0}] [lmap pair $upper {lindex $pair 0}]]
                lappend bend_results {*}[lmap pair [concat $window $upper] {lindex $pair 1}]
            }
        }
    }
    set samples [ostic::calibrate::samples $cells $column_points $column_results]
    set fast_samples [ostic::calibrate::samples $cells $fast_points $fast_results]
    lassign [ostic::calibrate::bend_samples $cells $bend_sets $bend_results] more lates
    set samples [ostic::calibrate::merge_samples $samples $more]
    dict for {configuration edges} $lates {
        set key [join [list [dict get $configurations $configuration reference] {*}[dict get $configurations $configuration pins]] |]
        dict for {edge late} $edges {
            set bend [dict get $configurations $configuration edges $edge bend]
            lset bend 4 $late
            lset bend 5 [ostic::calibrate::measured_late [dict get $fast_samples $key|$edge] 2 "fast-ramp runs"]
            dict set configurations $configuration edges $edge bend $bend
        }
    }
    set shared {}
    dict for {configuration members} $configurations {
        set reference [dict get $members reference]
        set pins [dict get $members pins]
        if {[ostic::grid::shares $families $configuration $members]} {
            lappend shared $configuration
            continue
        }
        foreach edge {fall rise} {
            set key [join [list $reference {*}$pins $edge] |]
            set edge_terms $terms
            if {[dict exists $configurations $configuration edges $edge bend]} {
                dict lappend edge_terms slew 4
            }
            if {[dict get $configurations $configuration edges $edge stages] == 2} {
                dict lappend edge_terms slew 5
            }
            dict set configurations $configuration edges $edge [ostic::calibrate::fit_column \
                [dict get $configurations $configuration edges $edge] [dict get $samples $key] \
                [ostic::calibrate::first_time $cells $reference $pins $edge] $edge_terms]
        }
        dict set configurations $configuration nominal_source [dict get $members source]
        dict set configurations $configuration source corner
        dict unset configurations $configuration screen
    }

    # shared configurations
    foreach configuration $shared {
        set members [dict get $configurations $configuration]
        set source [dict get $configurations [dict get $families [dict get $members family] reference] edges]
        foreach edge {fall rise} {
            dict set configurations $configuration edges $edge [share [dict get $members edges $edge] [dict get $source $edge] \
                [ostic::calibrate::first_time $cells [dict get $members reference] [dict get $members pins] $edge]]
        }
        dict set configurations $configuration nominal_source [dict get $members source]
        dict set configurations $configuration source shared
        dict unset configurations $configuration screen
    }

    return [dict create \
        corner [dict get $context corner] \
        nominal [dict get $nominal_model corner name] \
        cells $cells \
        configurations $configurations \
        families $families \
        runs {} \
        run_stages {} \
        run_keys {} \
        points {} \
        baseline [baseline $calibration [dict get $nominal_model baseline] $vdd $temp] \
        baseline_points {} \
        kfactors [dict get $calibration kfactors]]
}

# shared curves
proc ostic::corner::share {curves fitted first_time} {
    foreach figure {slew delay} {
        dict set curves $figure [ostic::calibrate::shift [dict get $curves $figure] \
            [dict get $fitted shifted $figure] [dict get $fitted shifts $figure]]
    }
    if {[dict get $curves stages] == 2} {
        set scale [expr {[dict exists $curves first_stage_scale] ? [dict get $curves first_stage_scale] : 1.0}]
        dict set curves first_stage_time [expr {$scale * $first_time}]
    }
    dict unset curves coupling
    dict set curves shifts [dict get $fitted shifts]
    dict set curves shifted [dict get $fitted shifted]
    return $curves
}

# corner report

# k-factor lookup
proc ostic::corner::kfactor_value {nominal_tables kfactors record figure vdd temp base_vdd base_temp} {
    set table [dict get $nominal_tables [dict get $record cell] "[dict get $record from] [dict get $record to]"]
    set in_edge [ostic::deck::input_edge [dict get $record sense] [dict get $record edge]]
    set edge [ostic::deck::input_edge [dict get $table sense] $in_edge]
    set name [expr {$figure eq "delay" ? "cell_$edge" : "${edge}_transition"}]
    set lookup [ostic::table::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table $name] \
        [dict get $record tin] [dict get $record load]]
    return [expr {$lookup * [scale [dict get $kfactors $name] $vdd $temp $base_vdd $base_temp]}]
}

# errors per arc class
proc ostic::corner::class_rows {records nominal_tables kfactors corner calibration limits} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set base_vdd [dict get $calibration base_vdd]
    set base_temp [dict get $calibration base_temp]
    foreach record $records {
        if {[dict exists $record void]} {
            error "a void point in the sample of [dict get $corner name] has no error to report"
        }
        foreach figure {delay slew} {
            set class "[ostic::report::family [dict get $record cell]] [dict get $record from]-[dict get $record to] $figure [dict get $record edge]"
            set entry [dict get $record $figure]
            set reference [dict get $entry ngspice]
            set scaled [kfactor_value $nominal_tables $kfactors $record $figure $vdd $temp $base_vdd $base_temp]
            foreach predictor {table kfactor baseline} value [list [dict get $entry table] $scaled [dict get $entry baseline]] {
                lappend pct($class,$predictor) [expr {100.0 * abs($value - $reference) / abs($reference)}]
                lappend ratio($class,$predictor) [ostic::validate::bound_ratio $value $reference $limits]
            }
            lappend classes $class
        }
    }
    set rows {}
    foreach class [lsort -unique $classes] {
        set row [list $class [llength $pct($class,table)]]
        foreach predictor {table kfactor baseline} {
            lappend row [format %.2f [ostic::validate::median $pct($class,$predictor)]] \
                [format %.2f [tcl::mathfunc::max {*}$ratio($class,$predictor)]]
        }
        lappend rows $row
    }
    return $rows
}

# saved deck keys
proc ostic::corner::keys_of {entry name what} {
    if {![dict exists $entry $name]} {
        error "$what has no $name, so its runs cannot be counted (make it again with this code)"
    }
    return [dict get $entry $name]
}

# grid runs per cell
proc ostic::corner::run_rows {context cells nominal_model calibration corner_models} {
    set points [expr {[llength $ostic::sensitivity::supplies] * [llength $ostic::sensitivity::temperatures]}]
    set sets [list [keys_of $nominal_model run_keys "the nominal model"] [keys_of $calibration run_keys "the grid calibration"]]
    foreach model $corner_models {
        lappend sets [keys_of $model run_keys "the model of [dict get $model corner name]"]
    }
    set tallies [ostic::run::tally $sets]
    set rows {}
    foreach cell $cells {
        if {![dict exists [lindex $sets 0] $cell]} {
            error "the nominal model has no runs of $cell"
        }
        set row [list $cell]
        foreach tally $tallies {
            lappend row [expr {[dict exists $tally $cell] ? [dict get $tally $cell] : 0}]
        }
        set total [tcl::mathop::+ {*}[lrange $row 1 end]]
        set direct [expr {$points * [ostic::bench::direct_runs $context $cell]}]
        lappend rows [list {*}$row $total $direct [ostic::report::run_ratio $total $direct]]
    }
    return $rows
}

# runs per cell family
proc ostic::corner::family_rows {run_rows} {
    set points [expr {[llength $ostic::sensitivity::supplies] * [llength $ostic::sensitivity::temperatures]}]
    set totals [dict create]
    foreach row $run_rows {
        set family [ostic::report::family [lindex $row 0]]
        if {![dict exists $totals $family]} {
            dict set totals $family {0 0 0}
        }
        lassign [dict get $totals $family] total direct corner
        dict set totals $family [list [expr {$total + [lindex $row end-2]}] [expr {$direct + [lindex $row end-1]}] \
            [expr {$corner + [lindex $row 3]}]]
    }
    set rows {}
    dict for {family figures} $totals {
        lassign $figures total direct corner
        set one [expr {$direct / $points}]
        lappend rows [list $family $total $direct [ostic::report::run_ratio $total $direct] \
            [expr {10 * $total <= $direct ? "yes" : "no"}] $corner $one [ostic::report::run_ratio $corner $one]]
    }
    return $rows
}

# runs at one corner
proc ostic::corner::cost_rows {corner cells sets direct} {
    set tallies [ostic::run::tally $sets]
    set sums [ostic::report::family_sums [lmap cell $cells {
        set counts [lmap tally $tallies {expr {[dict exists $tally $cell] ? [dict get $tally $cell] : 0}}]
        list $cell {*}$counts [tcl::mathop::+ {*}$counts] [dict get $direct $cell]
    }]]
    set rows {}
    set all {}
    foreach family [lsort [dict keys $sums]] {
        set counts [dict get $sums $family]
        lappend rows [list $corner $family {*}$counts [ostic::report::run_ratio [lindex $counts end-1] [lindex $counts end]]]
        set all [expr {[llength $all] ? [lmap sum $all count $counts {expr {$sum + $count}}] : $counts}]
    }
    lappend rows [list $corner "all cells" {*}$all [ostic::report::run_ratio [lindex $all end-1] [lindex $all end]]]
    return $rows
}

# corner provenance, by digest
proc ostic::corner::provenance {name model model_digest nominal_digest grid_digest runs} {
    variable nominal
    if {$name ne $nominal} {
        if {![dict exists $model nominal_digest]} {
            error "the model of $name does not name the nominal model it was predicted from"
        }
        if {[dict get $model nominal_digest] ne $nominal_digest} {
            error "the model of $name was predicted from a nominal model of commit [dict get $model nominal_commit] that is no longer there; run bin/ostic lib -corner $name again"
        }
        if {![dict exists $model grid_digest]} {
            error "the model of $name does not name the grid calibration it was predicted from"
        }
        if {[dict get $model grid_digest] ne $grid_digest} {
            error "the model of $name (commit [dict get $model commit]) was predicted from a grid calibration that is no longer there; run bin/ostic lib -corner $name again"
        }
    }
    foreach {label result} $runs {
        if {![dict exists $result model_digest]} {
            error "the $label run of $name does not name the model it used"
        }
        if {[dict get $result model_digest] ne $model_digest} {
            error "the $label run of $name at [dict get $result commit] used a model of commit [dict get $result model_commit], not the model of $name there now (commit [dict get $model commit])"
        }
    }
}

# The grid calibration is rewritten by a bin/ostic lib -corner whose inputs differ from the saved
# ones, so it must name the nominal model that is there now.
proc ostic::corner::grid_provenance {calibration nominal_digest} {
    if {![dict exists $calibration nominal_digest]} {
        error "the grid calibration does not name the nominal model it was run with"
    }
    if {[dict get $calibration nominal_digest] ne $nominal_digest} {
        error "the grid calibration of commit [dict get $calibration commit] was run with a nominal model that is no longer there; run bin/ostic lib -corner of a predicted corner again"
    }
}

# corners report
proc ostic::corner::markdown {calibration nominal_model corners run_rows cost_rows limits nominal_tables command commit} {
    set lines [list "# Predicted corners" ""]
    lappend lines "Written by `$command` at commit $commit from the last `bin/ostic lib`, `bin/ostic validate`, `bin/ostic validate -all` and `bin/ostic validate -proof` run of each corner. Every predicted corner's model names the nominal model and the grid calibration it was carried from, by digest, and those are the model of [dict get $calibration nominal] there now (`bin/ostic lib` at [dict get $nominal_model commit]) and the grid calibration there now (`bin/ostic lib -corner` at [dict get $calibration commit]), which names the same nominal model. Every validation run names the model it scored, and that is the corner's model there now. Nothing is run at a predicted corner but its fixed sample. In the reference family each cell's fast lines are carried to the corner by the forms fitted on the calibration grid. Outside it they follow tOUTFast of each configuration's largest drive interpolated from the grid. Every configuration's curves are shifted to fit its columns interpolated from the grid at fixed normalised slew and load (doc/method.rst, predicted corners). The corner's fixed sample is then run, with the known-miss regions of every corner's pending rows, and a cell with an arc that misses it is left out."
    lappend lines "" "## Calibration grid" ""
    lappend lines "[dict get $calibration inverter] at the [llength [dict get $calibration points]] points of the grid, against the forms of steps 6 and 7 fitted over all of them, from its runs in `bin/ostic lib` ([dict get $calibration commit]). R is k S_rise / S_fall of the fitted slopes."
    set points [lmap point [dict get $calibration points] {ostic::sensitivity::compare $point [dict get $calibration forms]}]
    lappend lines "" [ostic::report::markdown_table {corner V "T (C)" "S fall (ps/fF)" "error %" "S rise (ps/fF)" "error %" "tST (ps)" "error %" R "error %" "Cin (fF)"} \
        [ostic::sensitivity::point_rows $points]]
    set parameter_rows {}
    foreach figure {S_fall S_rise tST} label {"S fall (N device)" "S rise (P device)" tST} {
        lassign [dict get $calibration forms $figure] log_scale threshold alpha exponent millivolts
        lappend parameter_rows [list $label [format %.4f $threshold] [format %.3f $alpha] [format %.3f $exponent] [format %.3f $millivolts]]
    }
    lappend lines "" [ostic::report::markdown_table {figure "VT0 (V)" alpha XT "d (mV/K)"} $parameter_rows]
    set factor_rows {}
    dict for {table factors} [dict get $calibration kfactors] {
        lassign $factors volt temperature
        lappend factor_rows [list $table [format %+.4f $volt] [format %+.6f $temperature]]
    }
    lappend lines "" "Liberty k-factors fitted on the same runs, as a user would scale the nominal library: value = nominal (1 + k_volt dV) (1 + k_temp dT). Each run at a grid point is paired with the nominal point's run of the same cell, pins, edge, slew and load, and these are the grid's fast runs, which take the nominal point's slews and loads at every grid point."
    lappend lines "" [ostic::report::markdown_table {table "k_volt (1/V)" "k_temp (1/K)"} $factor_rows]

    dict for {name corner} $corners {
        set model [dict get $corner model]
        set result [dict get $corner validate]
        lappend lines "" "## $name" ""
        set written {}
        set left {}
        foreach cell [lsort -unique [lmap record [dict get $result records] {dict get $record cell}]] {
            if {[dict exists [dict get $corner left] $cell]} {
                lappend left $cell
            } else {
                lappend written $cell
            }
        }
        lappend lines "Validated by `bin/ostic validate -corner $name` at [dict get $result commit] over the [dict get $result points] points of its fixed sample, on the library's tables for written cells and on the tables that would have been written for the others. [llength $written] cells are written and [llength $left] left out. The sample is a selection set: the corners' column loads and slews were chosen on the release runs, whose misses join every sample."
        if {[llength $left]} {
            lappend lines ""
            foreach cell $left {
                foreach line [dict get $corner left $cell] {
                    lappend lines "- $cell $line"
                }
            }
        }
        lappend lines "" "Errors per arc class: the written tables (model), the nominal library scaled by the k-factors, and the linear baseline of the nominal point scaled by the same factors. A ratio is the worst error over the bound."
        lappend lines "" [ostic::report::markdown_table {"arc class" points "model median %" "model worst" "k-factor median %" "k-factor worst" "baseline median %" "baseline worst"} \
            [class_rows [dict get $result records] $nominal_tables [dict get $calibration kfactors] [dict get $model corner] $calibration $limits]]
    }

    lappend lines "" "## Runs at each corner" ""
    lappend lines "Every run made at each corner of the specification, by purpose, against direct 7 x 7 tables of the same arcs at that corner. A run is one deck key, counted once, in the first column that holds it. Calibration is the nominal sweep with its baseline at [dict get $calibration nominal], and nothing at a predicted corner. The fixed sample is `bin/ostic validate`, the release run `bin/ostic validate -all` and the proof run `bin/ostic validate -proof`, each less what an earlier column ran. All four decided the library: calibration made the model, `bin/ostic lib` leaves out every cell that misses the fixed sample, and the misses of the release and proof runs are the pending rows whose points join every corner's sample. The grid calibration is shared by every corner and counted under Runs over the grid below."
    lappend lines "" [ostic::report::markdown_table {corner family calibration "fixed sample" "release run" "proof run" total direct ratio} $cost_rows]

    lappend lines "" "## Runs over the grid" ""
    lappend lines "Runs per cell over the [llength [dict get $calibration points]] calibration points: the nominal calibration, the grid's runs that the nominal calibration has not made, and each predicted corner's own calibration runs (none), each run counted once by its deck key. Direct tables would take 98 runs per single-input arc at each of the [llength [dict get $calibration points]] points."
    set header [list cell nominal grid {*}[dict keys $corners] total direct ratio]
    lappend lines "" [ostic::report::markdown_table $header $run_rows]
    lappend lines "" "Per family, over the [llength [dict get $calibration points]] points against a tenth of the direct runs there, and the calibration runs that one more predicted corner costs against direct tables at that corner:"
    lappend lines "" [ostic::report::markdown_table {family total direct ratio "within a tenth" "runs per corner" "direct per corner" ratio} [family_rows $run_rows]]
    return [join $lines \n]\n
}
