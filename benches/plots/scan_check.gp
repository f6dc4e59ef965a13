# ----------------------------------------------------------------------
# scan_check.gp    Input checks of the model scan tables
# ----------------------------------------------------------------------
# Loaded by the scan plots with scan set to the folder. gnuplot passes
# over a missing file or an unreadable line with no error, so every
# table is checked here before anything is drawn.

corners = "tt ss_hot ff_cold"
readable(path) = int(system("test -r '".path."' && echo 1 || echo 0"))
data_lines(path) = int(system("grep -cv '^[[:space:]]*\\(#\\|$\\)' '".path."'"))

# rows of count plain numbers
# gnuplot reads 4x5 as 4, so rows are matched as text as well.
number = "[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?"
good_rows(path, count) = int(system(sprintf("grep -cE '^[[:space:]]*%s([[:space:]]+%s){%d}[[:space:]]*$' '%s'", \
                                            number, number, count - 1, path)))

# corner tables
do for [corner in corners] {
    table = scan."/".corner.".dat"
    if (!readable(table)) {
        print table.": missing"
        exit status 1
    }
    stats table using 1:($2+$3+$4) nooutput
    if (good_rows(table, 4) != data_lines(table) || STATS_records != data_lines(table)) {
        print sprintf("%s: %d of %d lines are rows of four numbers", table, good_rows(table, 4), data_lines(table))
        exit status 1
    }
    if (STATS_records < 30) {
        print sprintf("%s: %d rows, at least 30 expected", table, STATS_records)
        exit status 1
    }
    if (STATS_min_x > 2.5 || STATS_max_x < 100 || STATS_min_x <= 0) {
        print sprintf("%s: charge runs from %g to %g fC, not 2.5 to 100", table, STATS_min_x, STATS_max_x)
        exit status 1
    }
}

# model against transistors
check = scan."/check_tt.dat"
if (!readable(check)) {
    print check.": missing"
    exit status 1
}
stats check using ($1+$2+$3+$4+$5) nooutput
if (good_rows(check, 5) != 3 || data_lines(check) != 3 || STATS_records != 3) {
    print sprintf("%s: %d rows of five numbers in %d lines, 3 expected", check, good_rows(check, 5), data_lines(check))
    exit status 1
}
