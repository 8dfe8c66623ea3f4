# Tests of the inductor model's parameter calculation in model/params.tcl

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model params.tcl]
set cases [file join $root tests cases model]

proc near {value expected {relative 1e-6}} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "got $value, expected $expected"
}

# Numbers

test number-1 {scale suffixes, with and without a unit} -body {
    list [near [kobmodel::spice_number 2.5f] 2.5e-15] [near [kobmodel::spice_number 3.9k] 3900] \
        [near [kobmodel::spice_number 1meg] 1e6] [near [kobmodel::spice_number 10fF] 1e-14] \
        [near [kobmodel::spice_number 1e-15] 1e-15] [near [kobmodel::spice_number 13.17u] 13.17e-6]
} -result {ok ok ok ok ok ok}

test number-2 {a value that cannot be read is an error, never zero} -body {
    kobmodel::spice_number 1.2.3f
} -returnCodes error -result {"1.2.3f" is not a number}

test number-3 {an empty value is an error} -body {
    kobmodel::spice_number ""
} -returnCodes error -result {"" is not a number}

# Netlists

test netlist-1 {continuation lines join their card} -body {
    set stage [kobmodel::subckt [kobmodel::read_netlist [file join $cases stage.spice]] kobclk_stage]
    set m1 [lindex [dict get $stage elements] 0]
    list [dict get $m1 nodes] [dict get $m1 model] [dict get $m1 params]
} -result {{vdd gap outp vdd} sg13_lv_pmos {w 2e-06 l 1.8e-07 ad 3.8e-13 as 4.22857e-13 m 20}}

test netlist-2 {a missing file fails} -body {
    kobmodel::read_netlist [file join $cases absent.spice]
} -returnCodes error -match glob -result {*absent.spice: cannot read*}

test netlist-3 {a capacitor that cannot be parsed fails with its line} -body {
    kobmodel::read_netlist [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*garbled.spice: line 4: "1.2.3f" is not a number}

test netlist-4 {a subcircuit without its end fails} -body {
    kobmodel::read_netlist [file join $cases unclosed.spice]
} -returnCodes error -match glob -result {*.subckt kobclk_stage has no .ends}

test netlist-5 {a missing subcircuit is named} -body {
    kobmodel::subckt [kobmodel::read_netlist [file join $cases stage.spice]] kobclk_cml
} -returnCodes error -match glob -result {no subcircuit kobclk_cml *}

test netlist-6 {an inline comment ends its card} -body {
    set stage [kobmodel::subckt [kobmodel::read_netlist [file join $cases stage.spice]] kobclk_stage]
    set c4 [lindex [dict get $stage elements] end]
    list [dict get $c4 nodes] [near [dict get $c4 value] 22.0554e-15]
} -result {{a_240_798# vss} ok}

# Devices of the stage

test devices-1 {roles come from the nets of renumbered devices} -body {
    set roles [kobmodel::stage_devices [kobmodel::subckt [kobmodel::read_netlist [file join $cases stage.spice]] kobclk_stage]]
    lmap key {{m1 p} {m1 n} {m2 p} {m2 n} {pair p} {pair n} {cross p} {cross n} tail} {
        dict get $roles $key name
    }
} -result {XM0 XM3 XM8 XM1 XM2 XM6 XM11 XM12 XM7}

test devices-2 {each sink is found below its cascode, whatever its inner net is called} -body {
    set roles [kobmodel::stage_devices [kobmodel::subckt [kobmodel::read_netlist [file join $cases stage.spice]] kobclk_stage]]
    lmap key {{cascode p} {cascode n} {sink p} {sink n}} {
        dict get $roles $key name
    }
} -result {XM4 XM5 XM13 XM14}

test devices-3 {the cross tail is one stack, numbered from xs down to vss} -body {
    set roles [kobmodel::stage_devices [kobmodel::subckt [kobmodel::read_netlist [file join $cases stage.spice]] kobclk_stage]]
    list [lmap key {{cross_tail 1} {cross_tail 2} {cross_tail 3} {cross_tail 4}} {
        dict get $roles $key name
    }] [dict exists $roles {cross_tail 5}] [dict size $roles]
} -result {{XM16 XM9 XM17 XM15} 0 17}

test devices-4 {a missing device fails} -body {
    kobmodel::stage_devices [kobmodel::subckt [kobmodel::read_netlist [file join $cases nocross.spice]] kobclk_stage]
} -returnCodes error -result {the stage has no device for cross n}

test devices-5 {a device that takes no role fails} -body {
    kobmodel::stage_devices [kobmodel::subckt [kobmodel::read_netlist [file join $cases stray.spice]] kobclk_stage]
} -returnCodes error -result {device XM18 (outp vbn2 vss vss) has no role in the stage}

test devices-6 {a cross tail that branches fails} -body {
    kobmodel::stage_devices [kobmodel::subckt [kobmodel::read_netlist [file join $cases branched.spice]] kobclk_stage]
} -returnCodes error -result {the cross tail branches at a_n3432_798#: XM9, XM18}

test devices-7 {a lone copy turns to its working orientation, junctions with it} -body {
    set element [dict create name XM0 model sg13_lv_pmos nodes {vdd gap outp vdd} \
        params {w 2e-06 ad 3.8e-13 as 4.22857e-13}]
    set turned [kobmodel::orient $element {vdd 1.2 gap 0.5 outp 0.82}]
    list [dict get $turned nodes] [dict get $turned params ad] [dict get $turned params as]
} -result {{outp gap vdd vdd} 4.22857e-13 3.8e-13}

test devices-8 {a net without a voltage fails} -body {
    set element [dict create name XM0 model sg13_lv_pmos nodes {vdd gap outp vdd} params {}]
    kobmodel::orient $element {vdd 1.2 gap 0.5}
} -returnCodes error -result {no voltage for net outp of XM0}

# Node sums
# One device's op-point values in fF (cxy = -dQx/dVy, cxx = dQx/dVx), with
# overlaps and junctions between their terminals.

set op {cdd 1.0 cdg 0.3 cds 0.5 cdb 0.2 cgd 0.1 cgg 2.0 cgs 1.5 cgb 0.4
    csd 0.2 csg 1.2 css 2.0 csb 0.6 cbd 0.3 cbg 0.2 cbs 0.5 cbb 1.0
    cgsol 0.7 cgdol 0.4 cjs 0.9 cjd 0.8 gm 5.0 gds 0.5 gmb 1.0}

test capacitance-1 {drain alone on the node} -body {
    # cdd + cgdol + cjd = 1.0 + 0.4 + 0.8 = 2.2
    near [kobmodel::node_capacitance $op x {x g s b} {}] 2.2
} -result ok

test capacitance-2 {drain on the node, gate on the opposite side (cross pair)} -body {
    # intrinsic cdd - cdg (-1) = 1.0 + 0.3 = 1.3
    # gate-drain overlap across 2 V: 2 x 0.4 = 0.8
    # drain junction across 1 V: 0.8
    # 1.3 + 0.8 + 0.8 = 2.9; a swapped sign on cdg gives 2.3, no doubling 2.5
    near [kobmodel::node_capacitance $op x {x y s b} {y -1}] 2.9
} -result ok

test capacitance-3 {source and bulk together on the node (M2 as drawn)} -body {
    # source: css - csb = 2.0 - 0.6 = 1.4; bulk: cbb - cbs = 1.0 - 0.5 = 0.5
    # gate-source overlap: 0.7; drain junction, bulk side: 0.8
    # source junction sees no voltage: 0
    # 1.4 + 0.5 + 0.7 + 0.8 = 3.4
    near [kobmodel::node_capacitance $op x {g vb x x} {}] 3.4
} -result ok

test capacitance-4 {gate on the node, drain opposite} -body {
    # cgg - cgd (-1) = 2.0 + 0.1 = 2.1; overlaps: 2 x 0.4 + 0.7 = 1.5; total 3.6
    near [kobmodel::node_capacitance $op x {y x s b} {y -1}] 3.6
} -result ok

test conductance-1 {cross pair drain: gds less gm} -body {
    # gm (-1 - 0) + gds (1 - 0) = -5.0 + 0.5 = -4.5
    near [kobmodel::node_conductance $op x {x y s b} {y -1}] -4.5
} -result ok

test conductance-2 {source and bulk on the node: gm + gds, no gmb} -body {
    # the current leaves the source: -(gm (0 - 1) + gds (0 - 1) + gmb (1 - 1)) = 5.5
    near [kobmodel::node_conductance $op x {g vb x x} {}] 5.5
} -result ok

test wiring-1 {a capacitor to the opposite side counts twice, one to itself not at all} -body {
    set elements [list \
        [dict create kind c nodes {x y} value 2e-15] \
        [dict create kind c nodes {vss x} value 1e-15] \
        [dict create kind c nodes {x x} value 5e-15] \
        [dict create kind c nodes {z vss} value 7e-15] \
        [dict create kind x nodes {x vss} value ""]]
    # 2 x 2 fF + 1 fF = 5 fF on x; 1 fF between x and vss
    list [near [kobmodel::wiring_capacitance $elements x y] 5e-15] [near [kobmodel::between $elements x vss] 1e-15]
} -result {ok ok}

# Inductor
# cg 100 fF, gm1 2 mS, gm2 0.5 mS, gmbs2 0.1 mS, gds1 0.1 mS, gds2 0.05 mS

test inductor-1 {equations 1 and 2, bulk on the source} -body {
    # Lp = 100f / ((2m - 0.05m) (0.5m + 0.05m)) = 100f / 1.0725e-6 = 93.240 nH
    # (a factor of 2 gives 46.6 or 186.5 nH, a swapped gds2 sign 108.4 nH)
    # Rp = 1 / (0.5m + 0.05m + 0.1m) = 1538.46 Ohm
    set inductor [kobmodel::inductor 100e-15 2e-3 0.5e-3 0.1e-3 0.1e-3 0.05e-3 source]
    list [near [dict get $inductor lp] 93.240093e-9] [near [dict get $inductor rp] 1538.4615] \
        [expr {abs([dict get $inductor dc])}]
} -result {ok ok 0.0}

test inductor-2 {bulk on a rail: gmbs2 adds to gm2} -body {
    # gm2 (1 + gmbs2 / gm2) = 0.6 mS
    # Lp = 100f / (1.95m x 0.65m) = 78.896 nH, Rp = 1 / 0.75m = 1333.33 Ohm
    set inductor [kobmodel::inductor 100e-15 2e-3 0.5e-3 0.1e-3 0.1e-3 0.05e-3 rail]
    list [near [dict get $inductor lp] 78.895464e-9] [near [dict get $inductor rp] 1333.3333]
} -result {ok ok}

test inductor-3 {coupling from X to G: a loss and less C at X} -body {
    # cxg 20 fF: loss 20f (2m - 0.5m - 2 x 0.05m) / 100f = 0.28 mS
    # Rp = 1 / (0.65m + 0.28m) = 1075.27 Ohm; C at X falls by 20f^2 / 100f = 4 fF
    # Lp does not change: 93.240 nH
    set inductor [kobmodel::inductor 100e-15 2e-3 0.5e-3 0.1e-3 0.1e-3 0.05e-3 source 20e-15]
    list [near [dict get $inductor rp] 1075.2688] [near [dict get $inductor dc] -4e-15] \
        [near [dict get $inductor lp] 93.240093e-9] [near [dict get $inductor coupling] 0.28e-3]
} -result {ok ok ok ok}

test inductor-4 {a missing input fails} -body {
    kobmodel::inductor 0 2e-3 0.5e-3 0.1e-3 0.1e-3 0.05e-3
} -returnCodes error -result {cg must be positive, not 0}

test inductor-5 {a garbled input fails} -body {
    kobmodel::inductor 100e-15 2e-3 nan 0.1e-3 0.1e-3 0.05e-3
} -returnCodes error -result {gm2 must be a number, not "nan"}

test inductor-6 {a negative output conductance fails} -body {
    kobmodel::inductor 100e-15 2e-3 0.5e-3 0.1e-3 -0.1e-3 0.05e-3
} -returnCodes error -result {gds1 must not be negative, not -0.1e-3}

test inductor-7 {an unknown body tie fails} -body {
    kobmodel::inductor 100e-15 2e-3 0.5e-3 0.1e-3 0.1e-3 0.05e-3 vdd
} -returnCodes error -result {body must be source or rail, not "vdd"}

test inductor-8 {resonance of 93.24 nH with 200 fF} -body {
    # 1 / (2 pi sqrt(93.24n x 200f)) = 1.1655 GHz
    near [kobmodel::resonance 93.240093e-9 200e-15] 1.16551e9 1e-4
} -result ok

# ngspice logs

test printed-1 {values by name, probes and vectors alike} -body {
    set values [kobmodel::read_printed [file join $cases printed.txt] {@n.x8.nsg13_lv_nmos[gm] v(xdut.o1p) gq1}]
    list [near [dict get $values @n.x8.nsg13_lv_nmos\[gm\]] 5.1692390861e-03] \
        [near [dict get $values v(xdut.o1p)] 0.81800593874] [near [dict get $values gq1] -2e-4]
} -result {ok ok ok}

test printed-2 {a value that is not there fails} -body {
    kobmodel::read_printed [file join $cases printed.txt] {v(xdut.o2p)}
} -returnCodes error -match glob -result {*printed.txt: no value printed for v(xdut.o2p)}

test printed-3 {a number broken by a message fails, never reads as zero} -body {
    kobmodel::read_printed [file join $cases printed_garbled.txt] {@n.x8.nsg13_lv_nmos[gm]}
} -returnCodes error -match glob -result {*no value printed for @n.x8.nsg13_lv_nmos\[gm\]}

test printed-4 {a missing log fails} -body {
    kobmodel::read_printed [file join $cases absent.txt] {gq1}
} -returnCodes error -match glob -result {*absent.txt: cannot read*}

cleanupTests
