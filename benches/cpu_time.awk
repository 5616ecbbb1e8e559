# CPU time of the ngspice process that runs this script

# Walk up from this process to ngspice
BEGIN {
    "getconf CLK_TCK" | getline tick
    pid = "self"
    while (pid != 1 && pid != 0) {
        file = "/proc/" pid "/stat"
        if ((getline line < file) <= 0) break
        close(file)
        split(line, field, " ")
        if (field[2] == "(ngspice)") {
            printf "cpu_s = %.1f\n", (field[14] + field[15]) / tick
            exit 0
        }
        pid = field[4]
    }
    print "cpu_time: no ngspice process above this one" > "/dev/stderr"
    exit 1
}
