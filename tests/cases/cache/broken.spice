* Includes a file that does not exist
.include absent.spice
