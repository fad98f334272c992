# Pulse record baseline

The first long pulse record took each pulse's base from the end of its period, nearly 10 ms after the pulse. Over that time the flicker noise wanders, and the gain change across the ambient step read -371 to -996 ppm with no way to tell noise from circuit. The base is now taken in the 150 us just before each pulse, and the pulses next to the ambient step are left out of the spread, because a pulse that starts with the step counts the step as signal (it had raised the spread to 5%). The record also runs once without noise. The change without noise (-189 to -870 ppm in `make record` on commit ad120c8) is the bend of the output conductance along the output range, and the noise adds about 100 ppm to it.
