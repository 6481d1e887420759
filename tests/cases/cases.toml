# Every file listed here is written by make_cases.py in this folder and committed as written.
# Rerun it after a change to a generator, and the tests fail while a committed file differs
# from a fresh generation.

[ideal_first_order_osr128]
file = "ideal_first_order_osr128.txt"
generator = "make_cases.py, ideal_record at phase 0"
decisions = 131072
rate_hz = 5e6
tone_hz = 1e3
signal_bin = 26
band_bins = 512  # OSR 128
level_dbfs = -3.0
amplitude = 0.35397  # ones-density, 0.5 at full scale
linear_model_db = 62.8
window_db = 3.0
sndr_db = 60.09  # as generated

[bitstream_256]
file = "bitstream_256.txt"
generator = "make_cases.py, four lines of 01101001 repeated"
decisions = 256

[bitstream_uneven_lines]
file = "bitstream_uneven_lines.txt"
generator = "make_cases.py, uneven_bits in lines of 7, 193, 0 and 100 decisions"
decisions = 300

# Spoiled copies of bitstream_256.txt, which read_bitstream must refuse at 256 decisions

[bitstream_truncated]
file = "bitstream_truncated.txt"
generator = "make_cases.py, last 10 characters cut"
decisions = 247

[bitstream_too_long]
file = "bitstream_too_long.txt"
generator = "make_cases.py, a line of 4 decisions added"
decisions = 260

[bitstream_x]
file = "bitstream_x.txt"
generator = "make_cases.py, character 100 made x"

[bitstream_z]
file = "bitstream_z.txt"
generator = "make_cases.py, character 100 made z"

[bitstream_two]
file = "bitstream_two.txt"
generator = "make_cases.py, character 100 made 2"

[bitstream_space]
file = "bitstream_space.txt"
generator = "make_cases.py, character 100 made a space"

[bitstream_empty]
file = "bitstream_empty.txt"
generator = "make_cases.py, empty"
decisions = 0
