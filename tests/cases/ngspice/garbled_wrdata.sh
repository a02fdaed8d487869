#!/bin/sh
# Deliberate test stand-in for ngspice: it answers -v as ngspice does and, for a deck,
# writes a wrdata file whose header is right and whose first row holds '4.3e-14x'.
# tilesizer charac must stop with one line that names the deck, the file and the line.
if [ "$1" = "-v" ]; then
    echo "******"
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
columns=$(sed -n 's/^wrdata sweep.dat //p' "$2")
{
    echo " v-sweep        $columns"
    echo " 0.0000000e+00  5.0000000e-02  4.3e-14x  1.1e-12  2.7e-13  1.2e-14  3.9e-15  3.9e-15  2.7e-16 -2.9e-17  6.1e-01  1.0e-01"
} > sweep.dat
