Loop deck that prints no figure
xdut loop

.control
op
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc
.end
