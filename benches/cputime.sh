# cpu time of the ngspice process that runs this through "shell exec", from its /proc entry,
# because ngspice's own rusage reports elapsed time only
awk -v ticks="$(getconf CLK_TCK)" '{printf "\nngspice cpu time (s) = %.2f\n", ($14 + $15) / ticks}' "/proc/$PPID/stat"
