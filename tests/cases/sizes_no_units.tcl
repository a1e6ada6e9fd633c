# Sizes file without the unit count

hbt_array {
    rows 5
}
