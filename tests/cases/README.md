# Test cases

Hand-written inputs for the waveform reader's error paths: an empty file, a header with no data, a file with no header line, a non-numeric sample, a row with an extra column, and a values file with a line that has no equals sign.
