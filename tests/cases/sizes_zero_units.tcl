# Sizes file with no units

hbt_array {
    units 0
}
