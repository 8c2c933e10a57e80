Design failures
===============

Each design failure met while building the blocks is noted here with its cause and its fix.
