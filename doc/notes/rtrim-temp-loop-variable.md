# Temperature loop variable in the rtrim_tc bench

The first run of benches/rtrim_tc.sp printed "bad type given for option temp" before every operating point off 27 C, and signoff voided the run although the figures came out. The bench looped with `foreach temp -40 105`, and ngspice treats a control variable named `temp` as the temperature option, so each string assignment by the loop raised the error. The loop variable is now `celsius`, the temperature is set with `option temp=$celsius`, and each operating point reads its own temperature back from a B source on `temper` and prints it.
