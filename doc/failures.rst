Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them and come
from the schematic unless marked otherwise.
