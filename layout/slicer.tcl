# cauxo_slicer: clock slicer, written to cauxo_slicer.gds in the working folder

source [file join [file dirname [file normalize [info script]]] rows.tcl]

namespace eval rows {
    variable cell cauxo_slicer

    # Rows list their devices left to right as name, kind, w, l and the nets of the left strip,
    # the gate and the right strip. A device with all three on the row's supply is a dummy.
    # "gap" adds space, and the devices named in a row's anchor are centred in the cell.
    # The output stage sits around C4 with M5 in the middle of the mirror row, so that nout and
    # ninv stay short, and M6 next to it, so that nmirror does too. Rb has a row of its own, kept off the bottom tap by the empty channel CS
    # (poly.9), and the empty track in C2 keeps the vcm pin clear of the top's xout route.
    variable stack {
        {rail R0 vss}
        {channel CS {}}
        {row NR n down {} {
            {gap 7.91}
            {Rb res 0.35 8.75 nrb - vcm}
            {gap 7.91}
        }}
        {channel CR {{nrb vcm}}}
        {rail R1 vss}
        {channel C0 {tail ib}}
        {row N1 n up {} {
            {dummy_1 n 2 2 vss vss vss}
            {Mt1 n 2 2 tail ib vss}
            {Mt2 n 2 2 tail ib vss}
            {Mb1 n 2 2 ib ib vss}
            {Mt3 n 2 2 tail ib vss}
            {Mb2 n 2 2 vss ib ib}
            {Mt4 n 2 2 vss ib tail}
            {Mt5 n 2 2 vss ib tail}
            {dummy_2 n 2 2 vss vss vss}
        }}
        {channel C1 {ib en bypass bypass_on_n en_n bypass_on xin xout}}
        {row N2 n down {A1 A2} {
            {LEN n 0.42 0.15 en_n en vss}
            {LNN1 n 0.42 0.15 bypass_on_n en nand_mid}
            {LNN2 n 0.42 0.15 nand_mid bypass vss}
            {LBN n 0.42 0.15 bypass_on bypass_on_n vss}
            {PDb n 0.42 0.5 ib en_n vss}
            {PDmirror n 0.42 0.5 nmirror en_n vss}
            {XSIN nl 1 0.35 nrb bypass_on xin}
            {dummy_3 nl 2 0.2 vss vss vss}
            {A1 nl 2 0.2 nxin xin tail}
            {B1 nl 2 0.2 tail xout nxout}
            {B2 nl 2 0.2 nxout xout tail}
            {A2 nl 2 0.2 tail xin nxin}
            {dummy_4 nl 2 0.2 vss vss vss}
            {XSON nl 1 0.35 xout bypass_on vcm}
        }}
        {channel C2 {{en_n nand_mid ib nrb nxin} {bypass_on_n bypass_on nmirror tail} {xin nxout xout} {} vcm}}
        {rail R2 vss}
        {channel C3 {{nmirror nout ninv clk_out}}}
        {row N3 n up {M8 dummy_6} {
            {dummy_5 nl 0.42 3 vss vss vss}
            {M7 nl 0.42 3 nmirror nmirror vss}
            {M8 nl 0.42 3 vss nmirror nout}
            {dummy_6 nl 0.42 3 vss vss vss}
            {PDout n 0.42 0.5 nout en_n vss}
            {Mn5 n 0.42 0.15 vss nout ninv}
            {Mn6 n 1 0.15 vss ninv clk_out}
        }}
        {channel C4 {en_n {nmirror ninv} nxin nout nxout}}
        {row P1 p down {} {
            {dummy_7 pl 0.5 2 vdd vdd vdd}
            {M4a pl 0.5 2 vdd nxout nxout}
            {M3a pl 0.5 2 vdd nxin nxin}
            {M6a pl 0.5 2 vdd nxout nmirror}
            {M5a pl 0.5 2 vdd nxin nout}
            {M5b pl 0.5 2 nout nxin vdd}
            {M6b pl 0.5 2 nmirror nxout vdd}
            {M3b pl 0.5 2 nxin nxin vdd}
            {M4b pl 0.5 2 nxout nxout vdd}
            {dummy_8 pl 0.5 2 vdd vdd vdd}
        }}
        {channel C5 {nout nxout nmirror nxin}}
        {rail R3 vdd}
        {channel C6 {{en_n bypass_on xin xout} {nrb ninv vcm} {bypass_on_n nxin nxout} clk_out}}
        {row P2 p up {PUxin PUxout} {
            {LEP p 0.42 0.15 en_n en vdd}
            {LNP1 p 0.42 0.15 bypass_on_n en vdd}
            {LNP2 p 0.42 0.15 vdd bypass bypass_on_n}
            {LBP p 0.42 0.15 bypass_on bypass_on_n vdd}
            {XSIP pl 1 0.35 nrb bypass_on_n xin}
            {PUxin p 0.42 0.5 nxin en vdd}
            {Mc1 pl 0.84 3 vdd nxin vdd}
            {Mc2 pl 0.84 3 vdd nxin vdd}
            {Mp5 p 0.84 0.15 vdd nout ninv}
            {Mp6 ph 2 0.15 vdd ninv clk_out}
            {PUxout p 0.42 0.5 vdd en nxout}
            {XSOP pl 1 0.35 xout bypass_on_n vcm}
        }}
        {channel C7 {en bypass_on_n {bypass nxin nout ninv}}}
    }

    # met3 columns joining the tracks of a net: net and x (um)
    variable links {
        en 3.9
        en_n 4.55
        bypass_on_n 5.2
        bypass 5.85
        bypass_on 6.5
        ib 7.15
        nmirror 7.8
        nrb 9.5
        xin 10.8
        nxin 13.0
        tail 15.17
        nxout 17.34
        nout 18.44
        xout 19.54
        ninv 20.85
        clk_out 22.2
        vcm 23.0
    }

    # Ports in the schematic's order: rails by name, the others on a channel's track at an edge
    variable ports {
        vdd R3 {}
        vss R0 {}
        xin C2 left
        xout C2 right
        vcm C2 right
        ib C1 left
        en C1 left
        bypass C1 left
        clk_out C3 right
    }

    # The n-well starts in the middle of this channel.
    variable well_channel C4

    # Tap columns (psub) or plain met1 straps down both sides, each between two rails of its net
    variable tap_columns {psub R0 R2}

    # Inner nets that the benches probe, labelled on their track in a channel
    variable probes {nout C3}
}

rows::write
quit -noprompt
