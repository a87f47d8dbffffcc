# Core layout: latch-up distance in the tall cascode rows

## Symptom

In the same run as the tap contacts, Magic reported LU.3 (p-diffusion more than 15 um from an n-tap) in 4 places, at x = +/-3.9 um halfway up both cascode rows. The KLayout deck passed.

## Cause

Each cascode unit is a W24 L6 device, so the rows are 25 um tall. The units' inner ends sit 20 um from the ring's sides and about 16.7 um from both the ring's bottom and the n-tap between the two rows.

## Fix

An n-tap now runs up the gap between the two units of each row on the axis. In the lower row it stops under CH2 and joins the ring at the bottom, and in the upper row it starts from the tap line in the channel. Magic reports no violation, and LVS still matches.
