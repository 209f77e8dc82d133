# Isdor row template: every constant of the 3.36 um row, in microns

namespace eval template {
    # row and site
    variable track_pitch 0.42
    variable tracks 8
    variable row_height 3.36
    variable site_name isdor_site
    variable site_width 0.48

    # routing grid: horizontal tracks y = pitch * j, vertical columns at site centres
    variable pin_track_first 1
    variable pin_track_last 7
    variable column_offset 0.24

    # Via1 with its Metal1 enclosure (V1.a 0.19, M1 endcap 0.05, side 0.01)
    variable landing_width 0.29
    variable landing_height 0.21
    variable metal1_space 0.18

    # a signal pin holds this many legal landings, each on its own track crossing
    variable pin_landings_least 2

    # rails, Metal1, centred on the row edges
    variable rail_width 0.26

    # wells and implant
    variable nwell_bottom 1.62
    variable nwell_top 3.67
    variable psd_bottom 1.62
    variable psd_top 3.36

    # device regions; a PMOS gate needs pSD 0.30 past it (pSD.i), so PMOS stops 0.30 inside the row
    variable ndiff_bottom 0.27
    variable ndiff_top 1.31
    variable pdiff_bottom 1.93
    variable pdiff_top 3.06
    variable poly_bottom 0.09
    variable poly_top 3.27

    # half of Act.b (0.21) from the cell's left and right sides, so that two cells
    # abutted in any flip keep Act.b
    variable diffusion_side_space 0.105

    # Cont on diffusion: Cnt.a cut, Cnt.b space, Cnt.c Activ enclosure, Cnt.f space to GatPoly
    variable cut_size 0.16
    variable cut_space 0.18
    variable cut_enclosure 0.07
    variable cut_gate_space 0.11

    # diffusion that two cuts in a line need along the line, 0.64
    variable two_cut_length [expr {2 * $cut_size + $cut_space + 2 * $cut_enclosure}]

    # tap cell: n-tap clear of the band by pSD.d1, p-tap clear of the NWell by NW.f
    variable tap_sites 3
    variable ntap_bottom 1.86
    variable ntap_top 3.02
    variable ntap_psd_space 0.03
    variable ptap_bottom 0.19
    variable ptap_top 1.38
    variable tap_pitch 20.0

    # supplies
    variable vdd_typical 1.2
    variable vdd_slow 1.08

    # upset study: time constants of the double-exponential strike current, s
    variable upset_rise_tau 20e-12
    variable upset_fall_tau 150e-12

    # upset study: level of the input next to dyn for the kg strike, V, one per CI corner.
    # Each must lie inside the noise window of every domino gate and keeper sizing at its corner.
    variable upset_noise_v {tt 0.50 ss 0.47}

    # Magic's internal grid for this kit, used in the .mag files
    variable mag_units_per_um 200
}

proc template::track_y {j} {
    variable track_pitch
    return [expr {$track_pitch * $j}]
}

proc template::column_x {k} {
    variable column_offset
    variable site_width
    return [expr {$column_offset + $site_width * $k}]
}
