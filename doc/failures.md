# Design failures

Each entry is a design failure met while building the stage, with its cause and its fix.
