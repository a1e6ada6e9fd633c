# Sizes file with an unbalanced brace, for the reader's error path

hbt_array {
    units 1
