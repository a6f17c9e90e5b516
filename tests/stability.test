package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts stability.tcl]

set cases [file join [file dirname [info script]] cases]
set netlist [stability::read_text [file join $cases stability_ota.spice] netlist]

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {return $line}
    }
    return ""
}

test stability-cut-gates "only the nmos gated by gbp and gbn move to the new ports" -body {
    set opened [stability::open_boosters [stability::subckt $netlist ota]]
    list [lrange [device $opened XMncp] 0 4] [lrange [device $opened XMncn] 0 4] \
        [lrange [device $opened XMmop] 0 4] [lrange [device $opened XMaop] 0 4] [device $opened C1]
} -result {{XMncp outp gbp_gate foldp vss} {XMncn outn gbn_gate foldn vss} {XMmop gbp adp vss vss} {XMaop gbp foldp atp vdd} {C1 gbp foldp 0.4f}}

test stability-open-ports "the opened subckt keeps its ports and adds both sides of each cut" -body {
    lindex [stability::open_boosters [stability::subckt $netlist ota]] 0
} -result {.subckt ota_open inp inn outp outn vcmfb vbp vbpc vbnc vbn vdd vss gbp gbp_gate gbn gbn_gate}

set bias [stability::read_text [file join $cases stability_bias.spice] netlist]

test stability-cut-replica "only the replica's cascode and cm sink move to the new ports" -body {
    set opened [stability::open_replica [stability::subckt $bias bias]]
    list [lrange [device $opened XMcm_nc] 0 4] [lrange [device $opened XMcm_diode] 0 4] \
        [lrange [device $opened XMcm_mo] 0 4] [lrange [device $opened XMclamp_cm] 0 4] \
        [lrange [device $opened XMshare_cm] 0 4] [lrange [device $opened XCcm_gb] 0 2]
} -result {{XMcm_nc vcmref cm_gb_gate cm_fold vss} {XMcm_diode cm_fold vcmref_gate vss vss} {XMcm_mo cm_gb cm_ad vss vss} {XMclamp_cm vcmref bias_pd vss vss} {XMshare_cm vcmref on_late store_cm vss} {XCcm_gb cm_gb vss}}

test stability-replica-ports "a net that is already a port is not added twice" -body {
    lindex [stability::open_replica [stability::subckt $bias bias]] 0
} -result {.subckt bias_open iref bias_pd restart_n vbp vbpc vbnc vbn vcmref vocm vsum vdd vss cm_gb cm_gb_gate vcmref_gate}

test stability-no-replica-sink "a replica without a gate on vcmref cannot be cut" -body {
    regsub -all -line {^XMcm_diode.*$} $bias {} broken
    stability::open_replica [stability::subckt $broken bias]
} -returnCodes error -match glob -result {*no nmos gate on vcmref in bias*}

test stability-whole-block "the block ends at its own .ends, not at the next cell's" -body {
    set lines [stability::subckt $netlist ota]
    list [llength $lines] [lindex $lines end]
} -result {11 .ends}

test stability-no-booster "an ota without a gate on gbn cannot be cut" -body {
    regsub -all -line {^XMncn.*$} $netlist {} broken
    stability::open_boosters [stability::subckt $broken ota]
} -returnCodes error -match glob -result {*no nmos gate on gbn*}

test stability-missing-cell "a netlist without the ota fails" -body {
    stability::subckt ".subckt bias iref vbp\n.ends\n" ota
} -returnCodes error -match glob -result {*no complete .subckt ota*}

test stability-rooted-includes "a relative include gets the root, an absolute one and other lines stay" -body {
    stability::rooted_includes "title\n.include spice/routes.spice\n.include /opt/models.lib\n* .include spice/x\nr1 a b 1k" /work/project
} -result "title\n.include /work/project/spice/routes.spice\n.include /opt/models.lib\n* .include spice/x\nr1 a b 1k"

test stability-missing-netlist "a missing netlist fails" -body {
    stability::read_text [file join $cases no_such_netlist.spice] netlist
} -returnCodes error -match glob -result {*netlist not found*}

set deck {* stability
vvdd vdd 0 1.2
xbias iref bias_pd vdd vbp vbpc vbnc vbn vcmref vocm vsum vdd 0 bias
xota sn sp otap otan vcmfb vbp vbpc vbnc vbn vdd 0 ota
.control
save vdd outp
tran 0.02n 80n
* hold state
alter vspdc dc = 0.2
op
let x = 1
ac dec 40 1k 10g
.endc
.end}

test stability-deck-instance "the ota instance takes the four cut nodes and the opened cell" -body {
    set text [stability::cut_deck $deck]
    regexp -line -inline {^xota .*$} $text
} -result {{xota sn sp otap otan vcmfb vbp vbpc vbnc vbn vdd 0 gbpd gbpg gbnd gbng ota_open}}

test stability-deck-bias "the bias instance takes the replica's cut nodes and the opened cell" -body {
    set text [stability::cut_deck $deck]
    list [regexp -line -inline {^xbias .*$} $text] [regexp -all -line -inline {^[vi]rep.*$} $text]
} -result {{{xbias iref bias_pd vdd vbp vbpc vbnc vbn vcmref vocm vsum vdd 0 cmgbd cmgbg vcmrefg bias_open}} {{vrepb cmgbg cmgbd dc 0 ac 0} {irepb 0 cmgbg dc 0 ac 0} {vrepv vcmrefg vcmref dc 0 ac 0} {irepv 0 vcmrefg dc 0 ac 0}}}

test stability-deck-loops "each loop is driven, then read as the driven over the gate side" -body {
    set text [stability::cut_deck $deck]
    list [regexp -all -line -inline {^alter @v\S+\[acmag\] = 1$} $text] \
        [regexp -all -line -inline {^let tv = -v.*$} $text] \
        [regexp -all -line -inline {^echo \S+_pm\S*_deg .*$} $text]
} -result {{{alter @vbstp[acmag] = 1} {alter @vbstn[acmag] = 1} {alter @vrepb[acmag] = 1} {alter @vrepv[acmag] = 1}} {{let tv = -v(gbpd)/v(gbpg)} {let tv = -v(gbnd)/v(gbng)} {let tv = -v(cmgbd)/v(cmgbg)} {let tv = -v(vcmref)/v(vcmrefg)}} {{echo booster_pm_p_deg = $&margin} {echo booster_pm_n_deg = $&margin} {echo replica_booster_pm_deg = $&margin} {echo replica_pm_deg = $&margin}}}

test stability-deck-no-bias "a deck without the bias instance fails" -body {
    stability::cut_deck [regsub -line {^xbias .*$} $deck {}]
} -returnCodes error -match glob -result {*0 bias instances*}

test stability-deck-order "the booster runs follow the hold-state op and the rest of the control section is dropped" -body {
    set lines [split [stability::cut_deck $deck] \n]
    set op [lsearch -exact $lines op]
    set first [lsearch -glob $lines {alter @vbstp*}]
    set own [lsearch -exact $lines {let x = 1}]
    set end [lsearch -glob $lines {.endc*}]
    list [expr {$op < $first && $first < $end}] $own
} -result {1 -1}

test stability-deck-save "the cut nodes and probe currents are saved" -body {
    regexp -line -inline {^save .*$} [stability::cut_deck $deck]
} -result {{save vdd outp gbpd gbpg gbnd gbng cmgbd cmgbg vcmref vcmrefg vbstp#branch vbstn#branch vrepb#branch vrepv#branch}}

test stability-deck-no-hold "a deck without a hold-state op fails" -body {
    stability::cut_deck [string map {"* hold state" "* track state"} $deck]
} -returnCodes error -match glob -result {*no op after*}

test stability-deck-two-otas "a deck with two ota instances fails" -body {
    stability::cut_deck [string map {"vvdd vdd 0 1.2" "xota a b c d e f g h i j k ota"} $deck]
} -returnCodes error -match glob -result {*2 ota instances*}

test stability-figures-garbled "a figure that is not a number fails" -body {
    stability::figures "pm_deg = 70.1\nbeta = nan(x)\n" {.}
} -returnCodes error -match glob -result {*beta is not a number*}

cleanupTests
