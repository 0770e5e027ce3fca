#!/bin/sh
# runner case: a simulator that prints a good record and exits with an error
echo "point p0 delay=1e-11"
exit 3
