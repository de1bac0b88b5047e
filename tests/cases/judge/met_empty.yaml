met: []
