#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   phase element checks without kit models
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/../.."
exec /usr/bin/python3 tests/element/check_element.py
