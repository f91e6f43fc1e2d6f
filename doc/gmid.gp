# gmid.gp: gm/ID against ID/W of the thick-oxide devices, for the docs.
#
# From the project's root, after `lumtas gmid` (which writes build/gmid/*.csv):
#   gnuplot doc/gmid.gp
# writes doc/gmid_nfet.png and doc/gmid_pfet.png: the VGS sweep (|VDS| = 1.65 V, W = 10 um) at
# 27 C, L = 0.5 and 4 um, corners tt, ss and ff. Both pictures are generated and committed with
# this script; each says so in its bottom line.

set terminal pngcairo size 800,520 font "sans,10"
set datafile separator ","
set logscale x
set format x "10^{%T}"
set xrange [1e-6:1e3]
set yrange [0:30]
set xlabel "I_D/W (A/m = uA/um)"
set ylabel "g_m/I_D (1/V)"
set grid
set key top right box opaque
set bmargin 5

corners = "tt ss ff"
colours = "#1f77b4 #d62728 #2ca02c"
lengths = "0.5 4"
dashes = "1 2"

# The VGS sweep's points of one length at 27 C; the other rows are left out.
x(L) = (strcol(1) eq "vgs" && $2 == 27 && $3 == L) ? $6 : NaN

# Every table first: a missing one stops the script before any picture is written.
do for [device in "nfet pfet"] {
    do for [c = 1:3] {
        table = sprintf("build/gmid/%s_g5v0d10v5_%s.csv", device, word(corners, c))
        if (system(sprintf("test -r '%s' && echo 1", table)) ne "1") {
            print sprintf("gmid.gp: %s: no such table (run lumtas gmid first)", table)
            exit status 1
        }
    }
}

do for [device in "nfet pfet"] {
    set output sprintf("doc/gmid_%s.png", device)
    set title sprintf("%s\\_g5v0d10v5: g_m/I_D against I_D/W at 27 C, |V_{DS}| = 1.65 V, W = 10 um", device)
    unset label
    set label 1 "made by: gnuplot doc/gmid.gp, after lumtas gmid (tables build/gmid/*.csv)" \
        at screen 0.01, screen 0.02 font "sans,8"
    set label 2 "at each L the three corners lie nearly on one curve:\na corner moves V_{GS}, hardly g_m/I_D at a given I_D/W" \
        at graph 0.03, graph 0.12 font "sans,9"
    plot for [c = 1:3] for [l = 1:2] \
        sprintf("build/gmid/%s_g5v0d10v5_%s.csv", device, word(corners, c)) \
        using (x(real(word(lengths, l)))):7 with lines \
        linecolor rgb word(colours, c) dashtype int(word(dashes, l)) linewidth 1.5 \
        title sprintf("%s, L = %s um", word(corners, c), word(lengths, l))
    unset output
}
