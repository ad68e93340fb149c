* palmic-preamp model fit: pins held by drivers, electret and piezo sources
vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver
