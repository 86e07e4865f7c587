# Capture bench cost read from ngspice's wall clock

The capture bench printed its cost as elapsed_s, the total elapsed time of ngspice's `rusage all`. The ngspice on these machines is linked with OpenMP (libgomp), and its timers read the wall clock, the analysis and load times as well as the elapsed time. A run that waits for a core is therefore charged for the wait. A 400 ns deck of one resistor and one capacitor, pinned to one core beside a busy shell loop, printed 30.0 s of elapsed time and 30.0 s of analysis time, while its process had used 15.0 s of CPU, user and system together.

The deck now prints the /proc stat line of its own ngspice process at the end, and the post script turns its user and system clock ticks into cpu_s. The first try, `shell cat /proc/$PPID/stat`, printed the whole machine's /proc/stat and "Error: PPID: no such variable", because ngspice substitutes `$` in control lines before the shell sees them. The deck sets an ngspice variable to a dollar sign (`set dollar = "$"`) and writes `{$dollar}PPID`, which reaches the shell as `$PPID`, the process that called it.
