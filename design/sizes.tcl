# Device sizes of the bgr block
# First-cut sizes, until the equation sizer writes this file

hbt_array {
    units 1
}
