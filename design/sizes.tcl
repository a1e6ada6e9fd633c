# Device sizes of the bgr block
# Set by hand until the equation sizer writes this file.

hbt_array {
    units 1
}
