Design failures
===============

Each failure met while designing the lane, with its cause and its fix.

