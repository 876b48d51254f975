# Icarus crash on an unpacked array in an automatic task

The self-test testbench crashed in vvp (segmentation fault, exit 139) at its first planted weakness, before printing anything. A four-line test showed the cause: in an automatic task that waits on a delay, an element of a local two-dimensional unpacked array passed as a task's output argument crashes Icarus 13.

Fix: the task keeps the four read results in a packed vector and copies each one from a scalar output. A crash gives no figure, since the runner needs the testbench's last line, so it could not have passed unseen.
