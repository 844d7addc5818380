# Comparator: held input drifts between decisions

## What failed
With the tail node left floating in reset, a held input moved by 5 to 35 mV between the end of its sample and the next strobe, and the threshold search at 0.5 V common mode ran to the end of its range.

## Cause
After each decision the tail and the idle branch nodes recharge slowly through the input devices in weak inversion. The gate charge of the input pair then depends on the time since the last strobe, and a held capacitor shares its charge with that gate.

## Fix
The tail and every internal node are precharged to the rail while strobe is low, so the pair has the same gate charge at every strobe and a held input returns to its value within 0.01 mV after each cycle.
