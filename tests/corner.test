# Predicted corners: ratio forms, k-factors, lines carried to a corner, the grid range and the report's sums
source [file join [file dirname [info script]] common.tcl]

# A planted quadratic ratio form on the nine grid points, and one point that no fit saw
set planted {0.12 0.05 -0.03 0.02 -0.04}
set ratio_samples {}
foreach vdd {1.60 1.80 1.95} {
    foreach temp {-40 25 125} {
        lappend ratio_samples [list $vdd $temp [expr {2.5e-15 * [ostic::corner::ratio $planted $vdd $temp 1.80 25]}]]
    }
}

test corner-1 "the ratio form by hand at one point" -body {
    # dV = -0.2 V, dT = 0.75 (75 K in units of 100 K):
    # 1 + 0.12 (-0.2) + 0.05 (0.75) - 0.03 (0.04) + 0.02 (0.5625) - 0.04 (-0.15) = 1.02955
    format %.5f [ostic::corner::ratio $planted 1.60 100 1.80 25]
} -result 1.02955

test corner-2 "the ratio fit gives back a planted form between the grid points" -body {
    set fitted [ostic::corner::fit_ratio $ratio_samples 1.80 25]
    expr {abs([ostic::corner::ratio $fitted 1.71 85 1.80 25] / [ostic::corner::ratio $planted 1.71 85 1.80 25] - 1.0) < 1e-9}
} -result 1

test corner-3 "the ratio fit needs the nominal point and six points" -body {
    set away [lmap sample $ratio_samples {if {[lrange $sample 0 1] eq {1.80 25}} continue; set sample}]
    list [catch {ostic::corner::fit_ratio $away 1.80 25} first] $first \
        [catch {ostic::corner::fit_ratio [lrange $ratio_samples 2 6] 1.80 25} second] $second \
        [llength [ostic::corner::fit_ratio [lrange $ratio_samples 1 6] 1.80 25]]
} -result {1 {the ratio form needs a sample at the nominal point} 1 {the ratio form has five coefficients and needs at least six points, not 5} 5}

test corner-4 "k-factor scaling by hand, and the fit gives back planted factors" -body {
    # (1 + 0.1 x 0.2) (1 + 0.001 x 50) = 1.02 x 1.05 = 1.071
    set hand [format %.4f [ostic::corner::scale {0.1 0.001} 2.0 75 1.8 25]]
    set samples {}
    foreach vdd {1.60 1.80 1.95} {
        foreach temp {-40 25 125} {
            foreach base {3e-11 2e-10} {
                lappend samples [list $vdd $temp $base [expr {$base * [ostic::corner::scale {-0.8 0.002} $vdd $temp 1.8 25]}]]
            }
        }
    }
    list $hand {*}[lmap value [ostic::corner::fit_scale $samples 1.8 25] {format %.4f $value}]
} -result {1.0710 -0.8000 0.0020}

test corner-5 "k-factors need three runs and positive figures" -body {
    list [catch {ostic::corner::fit_scale {{1.6 25 1e-11 1.1e-11} {1.8 25 1e-11 1e-11}} 1.8 25} first] $first \
        [catch {ostic::corner::fit_scale {{1.6 25 1e-11 1.1e-11} {1.8 25 1e-11 1e-11} {1.95 25 1e-11 -2e-12}} 1.8 25} second] $second
} -result {1 {k-factors need at least three runs, not 2} 1 {k-factors need positive figures, not 1e-11 and -2e-12}}

# Forms whose ratio to the nominal point is known: t = K V / (V - 0.8) with no temperature term
set calibration [dict create base_vdd 1.8 base_temp 25 base_figures {S_fall 1.8 S_rise 3.0 tST 1.6363636} \
    forms [dict create \
        S_fall [list 0.0 0.8 1.0 0.0 0.0] \
        S_rise [list [expr {log(2.0)}] 0.6 1.0 0.0 0.0] \
        tST [list 0.0 0.7 1.0 0.0 0.0]] \
    ratios [dict create Cpar_fall {0.0 0.0 0.0 0.0 0.0} Cpar_rise {0.5 0.0 0.0 0.0 0.0} Cin {0.0 0.1 0.0 0.0 0.0}] \
    kfactors {}]

test corner-6 "lines carried to a corner by hand, with the floor by the other edge's slope" -body {
    # at 1.6 V: S_fall ratio = (1.6 / 0.8) / (1.8 / 1.0) = 1.111111,
    # S_rise ratio = (1.6 / 1.0) / (1.8 / 1.2) = 1.066667, Cpar_rise ratio = 1 + 0.5 (-0.2) = 0.9
    set lines [dict create \
        fall [dict create slope 1000.0 parasitic 2e-15 floor 1e-11 exponent 0.5] \
        rise [dict create slope 2000.0 parasitic 3e-15 floor 2e-11 exponent 0.5]]
    set scaled [ostic::corner::lines $calibration $lines 1.6 25]
    list [format %.3f [dict get $scaled fall slope]] [format %.4g [dict get $scaled fall parasitic]] \
        [format %.5g [dict get $scaled fall floor]] [format %.3f [dict get $scaled rise slope]] \
        [format %.4g [dict get $scaled rise parasitic]] [format %.5g [dict get $scaled rise floor]] \
        [dict get $scaled fall exponent]
} -result {1111.111 2e-15 1.0667e-11 2133.333 2.7e-15 2.2222e-11 0.5}

test corner-19 "a slope ratio is taken against the figure measured at the nominal point" -body {
    # S_fall form at 1.6 V is 1.6 / 0.8 = 2.0; measured 2.0 at the nominal point gives 1.0,
    # where the form's own nominal value (1.8) would give 1.111
    set measured_base [dict merge $calibration [dict create base_figures {S_fall 2.0 S_rise 3.0 tST 1.6363636}]]
    format %.4f [ostic::corner::form_ratio $measured_base S_fall 1.6 25]
} -result 1.0000

test corner-7 "input capacitance carried by its ratio form, and tST and R dropped" -body {
    set nominal [dict create cell_1 [dict create tST 3e-12 R 3.6 drive 1 \
        capacitance [dict create A [dict create rise 2e-15 fall 2.2e-15]] \
        arcs [dict create {A Y} [dict create lines [dict create fall [dict create slope 1.0 parasitic 1e-15] \
            rise [dict create slope 1.0 parasitic 1e-15]]]]]]
    # Cin ratio at 125 C: 1 + 0.1 x 1.0 = 1.1
    set cells [ostic::corner::cells $calibration $nominal 1.8 125]
    list [format %.3g [dict get $cells cell_1 capacitance A rise]] [format %.3g [dict get $cells cell_1 capacitance A fall]] \
        [dict exists $cells cell_1 tST] [dict exists $cells cell_1 R] [dict get $cells cell_1 drive]
} -result {2.2e-15 2.42e-15 0 0 1}

test corner-8 "a corner must lie strictly inside the grid, just past each end fails" -body {
    set results {}
    foreach {vdd temp} {1.61 124 1.94 -39 1.60 25 1.95 25 1.80 -40 1.80 125 1.80 nokit} {
        lappend results [catch {ostic::corner::inside $vdd $temp}]
    }
    set results
} -result {0 0 1 1 1 1 1}

test corner-9 "k-factor tables are looked up by the written sense and scaled" -body {
    # a negative-unate arc driven at a falling input: the output rises, so cell_rise is read
    set tables [dict create cell_1 [dict create {A Y} [dict create sense negative_unate \
        index_1 {1e-11 1e-10} index_2 {1e-15 1e-14} \
        cell_rise {{1e-11 2e-11} {3e-11 5e-11}} cell_fall {{9e-11 9e-11} {9e-11 9e-11}} \
        rise_transition {{1e-11 1e-11} {1e-11 1e-11}} fall_transition {{1e-11 1e-11} {1e-11 1e-11}}]]]
    set kfactors [dict create cell_rise {0.0 0.001} cell_fall {0.0 0.0} rise_transition {0.0 0.0} fall_transition {0.0 0.0}]
    set record [dict create cell cell_1 from A to Y sense negative_unate edge rise tin 5.5e-11 load 5.5e-15]
    # bilinear middle of cell_rise: (1 + 2 + 3 + 5) / 4 = 2.75e-11, times 1 + 0.001 x 75 = 1.075
    format %.5g [ostic::corner::kfactor_value $tables $kfactors $record delay 1.8 100 1.8 25]
} -result 2.9563e-11

test corner-10 "the report fails on a void sample point" -body {
    ostic::corner::class_rows [list [dict create cell x from A to Y edge rise void "no crossing"]] {} {} \
        [dict create name tt_100C_1v80 vdd 1.8 temp 100] [dict create base_vdd 1.8 base_temp 25] {}
} -returnCodes error -result {a void point in the sample of tt_100C_1v80 has no error to report}

test corner-11 "runs over a grid of nine points by hand, each deck key once, against nine direct tables" -setup {
    set saved [list $ostic::sensitivity::supplies $ostic::sensitivity::temperatures]
    set ostic::sensitivity::supplies {1.60 1.80 1.95}
    set ostic::sensitivity::temperatures {-40 25 125}
} -cleanup {
    lassign $saved ostic::sensitivity::supplies ostic::sensitivity::temperatures
} -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    # the grid repeats two nominal keys (n1, n2) and the second corner one of the first's (c1)
    set rows [ostic::corner::run_rows $context [list $cell] [dict create run_keys [dict create $cell {n1 n2 n3}]] \
        [dict create run_keys [dict create $cell {n1 n2 g1 g2}]] \
        [list [dict create run_keys [dict create $cell {c1 c2}] corner {name a}] [dict create run_keys [dict create $cell {c1}] corner {name b}]]]
    # 3 + 2 + 2 + 0 = 7 against 9 x 98 = 882
    lindex $rows 0
} -result {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 3 2 2 0 7 882 0.008}

test corner-12 "runs of a cell that the nominal model lacks fail, and so does a model without its keys" -body {
    set context [ostic::kit::context sky130hd tt_025C_1v80]
    list [catch {ostic::corner::run_rows $context {sky130_fd_sc_hd__lpflow_clkinvkapwr_1} \
            [dict create run_keys {}] [dict create run_keys {}] {}} first] $first \
        [catch {ostic::corner::run_rows $context {sky130_fd_sc_hd__lpflow_clkinvkapwr_1} \
            [dict create runs {}] [dict create run_keys {}] {}} second] $second
} -result {1 {the nominal model has no runs of sky130_fd_sc_hd__lpflow_clkinvkapwr_1} 1 {the nominal model has no run_keys, so its runs cannot be counted (make it again with this code)}}

test corner-13 "family sums of the run rows over a grid of nine points by hand, a tenth just met and just missed" -setup {
    set saved [list $ostic::sensitivity::supplies $ostic::sensitivity::temperatures]
    set ostic::sensitivity::supplies {1.60 1.80 1.95}
    set ostic::sensitivity::temperatures {-40 25 125}
} -cleanup {
    lassign $saved ostic::sensitivity::supplies ostic::sensitivity::temperatures
} -body {
    # rows: cell nominal grid corner1 corner2 corner3 total direct ratio
    ostic::corner::family_rows {
        {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 20 10 10 5 5 50 441 0.113}
        {sky130_fd_sc_hd__lpflow_clkinvkapwr_2 30 0 8 0 0 38 441 0.086}
        {sky130_fd_sc_hd__lpflow_isobufsrc_1 50 0 13 13 13 89 882 0.101}
    }
} -result {{lpflow_clkinvkapwr 88 882 0.100 yes 18 98 0.184} {lpflow_isobufsrc 89 882 0.101 no 13 98 0.133}}

test corner-14 "a deck at a predicted corner carries its own supply and temperature" -body {
    set context [ostic::kit::context sky130hd tt_085C_1v62]
    set cell [ostic::run::cell $context sky130_fd_sc_hd__lpflow_clkinvkapwr_1]
    set arc [lindex [dict get $cell arcs] 0]
    set point [dict merge [ostic::calibrate::point sky130_fd_sc_hd__lpflow_clkinvkapwr_1 $arc rise 1e-10 1e-15] {tof 20e-12}]
    set text [ostic::deck::text $context $cell [list $point]]
    list [regexp -line {^\.temp 85$} $text] [regexp -line {^vkapwr KAPWR 0 1\.62$} $text] \
        [expr {[ostic::deck::key $context $cell $point] ne [ostic::deck::key [ostic::kit::context sky130hd tt_100C_1v80] $cell $point]}]
} -result {1 1 1}

# tOUTFast pairs of a line at a few loads, as follow takes them
proc pairs {line loads} {
    lmap load $loads {list $load [ostic::model::fast $line $load]}
}

test corner-15 "a single-stage drive takes the ratio of the corner's line to the nominal one on its nominal line, by hand" -body {
    set loads {1e-15 5e-15 9e-15 2e-14}
    set carried [dict create fall [dict create slope 9999.0 parasitic 9e-15] rise [dict create slope 9999.0 parasitic 9e-15]]
    set targets [dict create fall [pairs {slope 1100.0 parasitic 2.2e-15} $loads] rise [pairs {slope 1800.0 parasitic 3.3e-15} $loads]]
    set base [dict create fall [pairs {slope 1000.0 parasitic 2e-15} $loads] rise [pairs {slope 2000.0 parasitic 3e-15} $loads]]
    set nominal [dict create fall [dict create slope 500.0 parasitic 1e-15] rise [dict create slope 900.0 parasitic 1.5e-15]]
    set followed [ostic::corner::follow $carried $targets $carried $carried $base $nominal]
    list [format %.1f [dict get $followed fall slope]] [format %.3g [dict get $followed fall parasitic]] \
        [format %.1f [dict get $followed rise slope]] [format %.3g [dict get $followed rise parasitic]]
} -result {550.0 1.1e-15 810.0 1.65e-15}

test corner-16 "a two-stage drive takes slope and floor factors over the nominal point's, and keeps its Cpar and exponent" -body {
    set loads {5e-16 8e-15 3e-14 1.3e-13 5e-13}
    set line [dict create slope 1000.0 parasitic 2e-15 floor 3e-11 exponent 0.6]
    set carried [dict create fall $line rise $line]
    # fall: 1.1 and 0.9 at the corner, 1 at the nominal point; rise: 1 at the corner over
    # 1.25 and 1 at the nominal point, so 0.8 and 1
    set targets [dict create fall [pairs [dict merge $line {slope 1100.0 floor 2.7e-11}] $loads] rise [pairs $line $loads]]
    set base [dict create fall [pairs $line $loads] rise [pairs [dict merge $line {slope 1250.0}] $loads]]
    set own [dict create slope 400.0 parasitic 1e-15 floor 2e-11 exponent 0.5]
    set followed [ostic::corner::follow $carried $targets [dict create fall $own rise $own] $carried $base [dict create fall $own rise $own]]
    list [format %.2f [dict get $followed fall slope]] [format %.4g [dict get $followed fall floor]] \
        [dict get $followed fall parasitic] [dict get $followed fall exponent] \
        [format %.2f [dict get $followed rise slope]] [format %.4g [dict get $followed rise floor]]
} -result {440.00 1.8e-11 1e-15 0.5 320.00 2e-11}

test corner-17 "pairs without an edge, or of one load, fail" -body {
    set line [dict create slope 1000.0 parasitic 2e-15]
    set lines [dict create fall $line rise $line]
    set two [dict create fall [pairs $line {1e-15 2e-15}] rise [pairs $line {1e-15 2e-15}]]
    list [catch {ostic::corner::follow $lines [dict create fall [pairs $line {1e-15 2e-15}]] $lines $lines $two $lines} first] $first \
        [catch {ostic::corner::follow $lines [dict create fall [pairs $line {1e-15}] rise [pairs $line {1e-15 2e-15}]] $lines $lines $two $lines} second] $second
} -result {1 {no tOUTFast pairs of the rise edge to follow} 1 {no tOUTFast pairs of the fall edge to follow}}

test corner-18 "a corner of another process is not predicted from the nominal model" -body {
    ostic::corner::model [ostic::kit::context sky130hd ss_100C_1v60] [dict create corner [dict create name tt_025C_1v80 process tt]] {}
} -returnCodes error -result {ss_100C_1v60 is not of the nominal model's process tt, and only tt corners are predicted}

# Grid points for the k-factor pairs: the nominal point and three others, one of which takes
# another index grid, so its largest fast-ramp load (169.4 fF) has no nominal partner
proc grid_point {vdd temp nominal scale loads} {
    set fast {}
    set fast_results {}
    foreach load $loads {
        lappend fast [dict create cell inv from A to Y edge fall tin 1e-12 load $load]
        lappend fast_results [dict create delay [expr {$scale * 5e-13 * $load / 1e-15}] slew [expr {$scale * 1e-12 * $load / 1e-15}]]
    }
    set column [list [dict create cell big from A to Y edge fall tin 1.5e-9 load 4e-16]]
    set column_results [list [dict create delay [expr {$scale * 3e-11}] slew [expr {$scale * 2e-10}]]]
    return [dict create vdd $vdd temp $temp nominal $nominal fast $fast fast_results $fast_results \
        column $column column_results $column_results]
}

test corner-20 "k-factor pairs are runs of equal slew and load; an unpaired load is left out" -body {
    set points [list [grid_point 1.8 25 1 1.0 {5e-16 1.914e-13}] [grid_point 1.6 25 0 1.2 {5e-16 1.914e-13}] \
        [grid_point 1.8 125 0 1.5 {5e-16 1.694e-13}] [grid_point 1.95 -40 0 0.8 {5e-16 1.914e-13}]]
    # fall slews of at least 40 ps: 191.4 ps (1.914e-13) and the 200 ps column at each point;
    # at 125 C the 169.4 fF run has no partner, so only its column pairs
    set samples [ostic::corner::kfactor_samples $points fall slew 1.8 25 fall_transition]
    lmap sample $samples {lassign $sample vdd temp base value; format "%s %s %.4g" $vdd $temp [expr {$value / $base}]}
} -result {{1.6 25 1.2} {1.6 25 1.2} {1.8 125 1.5} {1.95 -40 0.8} {1.95 -40 0.8}}

test corner-21 "k-factors fail with too few pairs, or with none off the nominal temperature" -body {
    set points [list [grid_point 1.8 25 1 1.0 {5e-16 1.914e-13}] [grid_point 1.6 25 0 1.2 {5e-16 1.914e-13}] \
        [grid_point 1.8 125 0 1.5 {5e-16 1.694e-13}]]
    # the delay column (30 ps) is below the 40 ps floor: 1.6 V gives one pair at 95.7 ps, 125 C none
    list [catch {ostic::corner::kfactor_samples $points fall delay 1.8 25 cell_fall} first] $first \
        [catch {ostic::corner::kfactor_samples [lrange $points 0 1] fall slew 1.8 25 fall_transition} second] $second \
        [catch {ostic::corner::kfactor_samples [lrange $points 1 end] fall slew 1.8 25 fall_transition} third] $third
} -result {1 {k-factors of cell_fall have 1 pairs of equal slew and load, 1 off the nominal supply and 0 off the nominal temperature; they need 3 and one of each} 1 {k-factors of fall_transition have 2 pairs of equal slew and load, 2 off the nominal supply and 0 off the nominal temperature; they need 3 and one of each} 1 {k-factors of fall_transition need the nominal point's runs}}

test corner-22 "the specification's corners come from the limits file, and signoff's configuration names the same" -body {
    set limits [file join $project_home signoff ostic.limits.toml]
    set configuration [file join $project_home signoff ostic.toml]
    # each configured corner reads the library that bin/ostic lib writes for it
    set libraries {}
    foreach {-> name path} [regexp -all -inline {\[\[corner\]\]\s*name\s*=\s*"([^"]+)"\s*lib\s*=\s*\["([^"]+)"\]} \
            [ostic::read_file $configuration "signoff configuration"]] {
        lappend libraries [expr {$path eq "build/lib/$name/*.lib"}]
    }
    list [ostic::corner::specified $limits] [ostic::corner::predicted $limits] \
        [expr {[ostic::corner::specified $configuration] eq [ostic::corner::specified $limits]}] $libraries
} -result {{tt_025C_1v80 tt_100C_1v80 tt_085C_1v62 tt_000C_1v71} {tt_100C_1v80 tt_085C_1v62 tt_000C_1v71} 1 {1 1 1 1}}

test corner-23 "a limits file whose first corner is not the nominal point, a nameless corner, or a twice-named one fails" -body {
    set results {}
    foreach text [list \
            "\[limits\]\narc_error_pct = 5\n\[\[corner\]\]\nname = \"tt_100C_1v80\"\n" \
            "\[\[corner\]\]\nname = \"tt_025C_1v80\"\n\[\[corner\]\]\nvdd = 1.8\n" \
            "\[\[corner\]\]\nname = \"tt_025C_1v80\"\n\[\[corner\]\]\nname = \"tt_025C_1v80\"\n"] {
        set path [file join [temporaryDirectory] corner-23.toml]
        ostic::write_file $path $text
        lappend results [catch {ostic::corner::specified $path} message] [string map [list $path FILE] $message]
    }
    set results
} -result {1 {FILE: the first corner is 'tt_100C_1v80', not the nominal point tt_025C_1v80} 1 {FILE: a [[corner]] without its name} 1 {FILE: a corner is named twice in tt_025C_1v80, tt_025C_1v80}}

test corner-24 "another process or a corner off the grid is refused before the grid calibration runs" -body {
    set nominal_path [file join [temporaryDirectory] corner-24.model]
    set grid_path [file join [temporaryDirectory] corner-24.grid]
    file delete $grid_path
    ostic::write_file $nominal_path "corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} cells {} commit 0000000\n"
    set counted [dict get [ostic::run::counters] simulated]
    list [catch {ostic::corner::predict [ostic::kit::context sky130hd ss_100C_1v60] {} 0000000 $nominal_path $grid_path} first] $first \
        [catch {ostic::corner::predict [ostic::kit::context sky130hd tt_025C_1v98] {} 0000000 $nominal_path $grid_path} second] $second \
        [file exists $grid_path] [expr {[dict get [ostic::run::counters] simulated] - $counted}]
} -result {1 {ss_100C_1v60 is not of the nominal model's process tt, and only tt corners are predicted} 1 {supply 1.98 V is not strictly inside the calibration grid (1.60 to 1.95)} 0 0}

test corner-25 "provenance: a corner model of another nominal model, or a run of another model, fails" -body {
    set model [dict create commit c2 nominal_commit c1 nominal_digest N1 grid_digest G1]
    set run [dict create commit c3 model_commit c2 model_digest M1]
    set other [dict create commit c3 model_commit c0 model_digest M0]
    list [catch {ostic::corner::provenance tt_100C_1v80 $model M1 N1 G1 [list "bin/ostic validate" $run]}] \
        [catch {ostic::corner::provenance tt_100C_1v80 $model M1 N2 G1 [list "bin/ostic validate" $run]} first] $first \
        [catch {ostic::corner::provenance tt_100C_1v80 $model M1 N1 G1 [list "bin/ostic validate" $run "bin/ostic validate -all" $other]} second] $second \
        [catch {ostic::corner::provenance tt_025C_1v80 [dict create commit c2] M1 N9 G9 [list "bin/ostic validate" $run]}] \
        [catch {ostic::corner::provenance tt_100C_1v80 [dict create commit c2] M1 N1 G1 {}} third] $third
} -result {0 1 {the model of tt_100C_1v80 was predicted from a nominal model of commit c1 that is no longer there; run bin/ostic lib -corner tt_100C_1v80 again} 1 {the bin/ostic validate -all run of tt_100C_1v80 at c3 used a model of commit c0, not the model of tt_100C_1v80 there now (commit c2)} 0 1 {the model of tt_100C_1v80 does not name the nominal model it was predicted from}}

test corner-26 "runs at a corner by purpose, each key once in the first column, per family and in all" -body {
    set cells {sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_isobufsrc_1}
    set calibration [dict create sky130_fd_sc_hd__lpflow_clkinvkapwr_1 {a b} sky130_fd_sc_hd__lpflow_isobufsrc_1 {i j k}]
    set sample [dict create sky130_fd_sc_hd__lpflow_clkinvkapwr_1 {b c} sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {d} sky130_fd_sc_hd__lpflow_isobufsrc_1 {l}]
    set release [dict create sky130_fd_sc_hd__lpflow_clkinvkapwr_1 {c e f} sky130_fd_sc_hd__lpflow_isobufsrc_1 {i l m n}]
    set proof [dict create sky130_fd_sc_hd__lpflow_clkinvkapwr_2 {d g} sky130_fd_sc_hd__lpflow_isobufsrc_1 {o p q}]
    set direct [dict create sky130_fd_sc_hd__lpflow_clkinvkapwr_1 98 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 98 sky130_fd_sc_hd__lpflow_isobufsrc_1 196]
    # clkinvkapwr: 2 + (c, d) 2 + (e, f) 2 + (g) 1 = 7 of 196; isobufsrc: 3 + 1 + (m, n) 2 + 3 = 9 of 196
    ostic::corner::cost_rows tt_100C_1v80 $cells [list $calibration $sample $release $proof] $direct
} -result {{tt_100C_1v80 lpflow_clkinvkapwr 2 2 2 1 7 196 0.036} {tt_100C_1v80 lpflow_isobufsrc 3 1 2 3 9 196 0.046} {tt_100C_1v80 {all cells} 5 3 4 4 16 392 0.041}}

test corner-27 "the proof corners hold their rules on the grid; one past each rule fails" -body {
    set supplies {1.60 1.70 1.80 1.95}
    set temperatures {-40 25 75 125}
    set specified {tt_025C_1v80 tt_100C_1v80 tt_085C_1v62 tt_000C_1v71}
    set results [list [ostic::corner::check_proof $ostic::corner::proof $ostic::sensitivity::supplies $ostic::sensitivity::temperatures \
        [ostic::corner::specified [file join $ostic::home signoff ostic.limits.toml]]]]
    foreach names {
        {tt_025C_1v68 tt_100C_1v80} {tt_025C_1v68 tt_025C_1v96} {tt_025C_1v68 tt_125C_1v90} {tt_025C_1v68 tt_n40C_1v90}
        {tt_025C_1v68 tt_050C_1v70} {tt_025C_1v65 tt_050C_1v66} {tt_025C_1v71} {tt_026C_1v68} {tt_025C_1v6}
    } {
        catch {ostic::corner::check_proof $names $supplies $temperatures $specified} message
        lappend results $message
    }
    list {*}$results [ostic::corner::check_proof {tt_025C_1v66} $supplies $temperatures $specified]
} -result {{tt_025C_1v68 tt_n25C_1v90 tt_040C_1v64 tt_115C_1v76} {proof corner tt_100C_1v80 is a corner of the specification} {proof corner tt_025C_1v96: supply 1.96 V is not strictly inside the grid} {proof corner tt_125C_1v90: temperature 125.0 C is not strictly inside the grid} {proof corner tt_n40C_1v90: temperature -40.0 C is not strictly inside the grid} {proof corner tt_050C_1v70 is at the grid supply 1.70 V} {no proof corner lies at 25 C from 1.66 to 1.70 V} {no proof corner lies at 25 C from 1.66 to 1.70 V} {no proof corner lies at 25 C from 1.66 to 1.70 V} {corner name tt_025C_1v6 is not in the kit's form, such as tt_025C_1v80, tt_100C_1v80 or ss_n40C_1v44} tt_025C_1v66}

test corner-28 "grid provenance: a changed grid file fails each corner model, and a grid of another nominal model fails" -body {
    set nominal_path [file join [temporaryDirectory] corner-28.model]
    set grid_path [file join [temporaryDirectory] corner-28.grid]
    ostic::write_file $nominal_path "corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} cells {} commit c1\n"
    set nominal_digest [ostic::file_digest $nominal_path]
    ostic::write_file $grid_path "nominal_digest $nominal_digest commit c2 points {}\n"
    set grid_digest [ostic::file_digest $grid_path]
    set model [dict create commit c3 nominal_commit c1 nominal_digest $nominal_digest grid_digest $grid_digest]
    set run [dict create commit c3 model_commit c3 model_digest M3]
    set before [list [catch {ostic::corner::grid_provenance [ostic::read_file $grid_path grid] $nominal_digest}] \
        [catch {ostic::corner::provenance tt_100C_1v80 $model M3 $nominal_digest $grid_digest [list "bin/ostic validate" $run]}]]

    # the grid run again: one figure changed
    ostic::write_file $grid_path "nominal_digest $nominal_digest commit c2 points {{S_fall 1.0}}\n"
    set changed [ostic::file_digest $grid_path]
    lappend before [catch {ostic::corner::provenance tt_100C_1v80 $model M3 $nominal_digest $changed [list "bin/ostic validate" $run]} first] $first

    # the nominal model run again under the grid
    ostic::write_file $nominal_path "corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} cells {} commit c4\n"
    lappend before [catch {ostic::corner::grid_provenance [ostic::read_file $grid_path grid] [ostic::file_digest $nominal_path]} second] $second \
        [catch {ostic::corner::grid_provenance {commit c2} $nominal_digest} third] $third \
        [catch {ostic::corner::provenance tt_100C_1v80 [dict remove $model grid_digest] M3 $nominal_digest $grid_digest {}} fourth] $fourth
} -result {0 0 1 {the model of tt_100C_1v80 (commit c3) was predicted from a grid calibration that is no longer there; run bin/ostic lib -corner tt_100C_1v80 again} 1 {the grid calibration of commit c2 was run with a nominal model that is no longer there; run bin/ostic lib -corner of a predicted corner again} 1 {the grid calibration does not name the nominal model it was run with} 1 {the model of tt_100C_1v80 does not name the grid calibration it was predicted from}}

test corner-29 "CI's other corner is off the grid in both axes, and neither a proof corner nor the specification's; one past each rule fails" -body {
    set supplies {1.60 1.70 1.80 1.95}
    set temperatures {-40 -5 25 75 125}
    set specified [ostic::corner::specified [file join $ostic::home signoff ostic.limits.toml]]
    set results [list [ostic::corner::check_other $ostic::corner::other $ostic::sensitivity::supplies \
        $ostic::sensitivity::temperatures $specified $ostic::corner::proof]]
    foreach name {tt_100C_1v80 tt_025C_1v68 tt_050C_1v70 tt_025C_1v75 tt_050C_1v60 tt_050C_1v96 tt_n40C_1v75 tt_126C_1v75 tt_050C_1v7} {
        catch {ostic::corner::check_other $name $supplies $temperatures $specified $ostic::corner::proof} message
        lappend results $message
    }
    list {*}$results [ostic::corner::check_other tt_n39C_1v61 $supplies $temperatures $specified $ostic::corner::proof]
} -result {tt_050C_1v75 {the other corner tt_100C_1v80 is a corner of the specification} {the other corner tt_025C_1v68 is a proof corner} {the other corner tt_050C_1v70 is at the grid supply 1.70} {the other corner tt_025C_1v75 is at the grid temperature 25} {the other corner tt_050C_1v60: its supply 1.6 is not strictly inside the grid} {the other corner tt_050C_1v96: its supply 1.96 is not strictly inside the grid} {the other corner tt_n40C_1v75: its temperature -40.0 is not strictly inside the grid} {the other corner tt_126C_1v75: its temperature 126.0 is not strictly inside the grid} {corner name tt_050C_1v7 is not in the kit's form, such as tt_025C_1v80, tt_100C_1v80 or ss_n40C_1v44} tt_n39C_1v61}

cleanupTests
