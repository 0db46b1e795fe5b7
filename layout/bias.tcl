# cauxo_bias: bias cell, written to cauxo_bias.gds in the working folder

source [file join [file dirname [file normalize [info script]]] rows.tcl]

namespace eval rows {
    variable cell cauxo_bias

    # Rows list their devices left to right as name, kind, w, l and the nets of the left strip,
    # the gate and the right strip. A device with all three on the row's supply is a dummy.
    # "gap" adds space, and the devices named in a row's anchor are centred in the cell.
    variable stack {
        {rail R0 vss}
        {channel C0 {ibias pgate}}
        {row N1 n up {} {
            {dummy_1 n 2 4 vss vss vss}
            {MN0a n 2 4 ibias ibias vss}
            {MN1a n 2 4 pgate sinkgate vss}
            {MN0b n 2 4 vss ibias ibias}
            {dummy_2 n 2 4 vss vss vss}
        }}
        {channel C1 {ibias sinkgate en bypass refon bypass_n refon_n en_n}}
        {row N2 n down {} {
            {LEN n 0.42 0.15 en_n en vss}
            {LBN n 0.42 0.15 bypass_n bypass vss}
            {LNN2 n 0.42 0.15 vss bypass_n nand_mid}
            {LNN1 n 0.42 0.15 nand_mid en refon_n}
            {LRN n 0.42 0.15 refon refon_n vss}
            {SGD n 0.42 0.5 vss en_n sinkgate}
            {SGN nl 1 0.15 sinkgate en ibias}
            {TGN nl 1 0.15 pgate refon refgate}
            {PD1 n 0.42 0.5 iref refon_n vss}
            {PD2 n 0.42 0.5 idet refon_n vss}
            {PD3 n 0.42 0.5 islc en_n vss}
        }}
        {channel C2 {en_n bypass_n nand_mid refon sinkgate pgate iref islc refon_n ibias refgate idet}}
        {rail R1 vss}
        {channel CW {}}
        {rail R2 vdd}
        {channel C3 {en_n refon_n pgate bypass_n refon ibias refgate sinkgate}}
        {row P1 p up {} {
            {LEP p 0.42 0.15 en_n en vdd}
            {LBP p 0.42 0.15 bypass_n bypass vdd}
            {LNP1 p 0.42 0.15 refon_n en vdd}
            {LNP2 p 0.42 0.15 vdd bypass_n refon_n}
            {LRP p 0.42 0.15 refon refon_n vdd}
            {PU0 p 0.42 0.5 pgate en vdd}
            {SGP pl 1 0.35 ibias en_n sinkgate}
            {TGP p 0.42 0.5 pgate refon_n refgate}
            {PU1 p 0.42 0.5 refgate refon vdd}
        }}
        {channel C4 {bypass refon_n en bypass_n refon en_n refgate pgate}}
        {row P2 p down {} {
            {dummy_3 pl 4 4 vdd vdd vdd}
            {MP1a pl 4 4 iref refgate vdd}
            {MP2 pl 4 4 idet refgate vdd}
            {MP0a pl 4 4 pgate pgate vdd}
            {MP3 pl 4 4 vdd pgate islc}
            {MP1b pl 4 4 vdd refgate iref}
            {dummy_4 pl 4 4 vdd vdd vdd}
        }}
        {channel C5 {pgate iref idet islc}}
        {rail R3 vdd}
    }

    # met3 columns joining the tracks of a net: net and x (um)
    variable links {
        en_n 5.4
        bypass 6.05
        bypass_n 7.55
        en 8.6
        refon_n 9.85
        refon 10.6
        sinkgate 11.3
        ibias 12.0
        pgate 13.0
        refgate 14.3
        iref 15.0
        idet 15.65
        islc 16.7
    }

    # Ports in the schematic's order: rails by name, the others on a channel's track at an edge
    variable ports {
        vdd R3 {}
        vss R0 {}
        ibias C1 left
        en C1 left
        bypass C1 left
        iref C5 right
        idet C5 right
        islc C5 right
    }

    # The n-well starts in the middle of this channel.
    variable well_channel CW

    # Tap columns (psub) or plain met1 straps down both sides, each between two rails of its net
    variable tap_columns {psub R0 R1 metal1 R2 R3}

    # Inner nets labelled on their track in a channel
    variable probes {}
}

rows::write
quit -noprompt
