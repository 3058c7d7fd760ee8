Design failures
===============

Each failure met while the first circuit was built, with its cause and its fix.
