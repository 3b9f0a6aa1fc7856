# cpu time of the ngspice process that runs this through "shell exec", from its /proc entry,
# because ngspice's own rusage reports elapsed time only; it goes to a file of the run folder,
# because a line on ngspice's buffered output would split the figures around it
awk -v ticks="$(getconf CLK_TCK)" '{printf "ngspice cpu time (s) = %.2f\n", ($14 + $15) / ticks}' "/proc/$PPID/stat" > cputime.txt
